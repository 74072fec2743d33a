# mocshuntsar

mocshuntsar is a 10-bit differential SAR ADC hard macro on IHP SG13G2 (product IP) that digitises
the voltage across an on-chip 10 mOhm metal shunt carrying up to +-4 A. Its reference is dVBE of two
npn13G2 at a current-density ratio of 8: the shunt's resistance and dVBE are both proportional to
absolute temperature, so the code stays proportional to the current from -40 to 85 C with no
temperature sensor and no correction logic. One conversion is 12 cycles of a 1 MHz clock. The
limits are the specification's (the shared specification and its locked limits,
signoff/mocshuntsar.limits.toml); the plan is the shared architecture, changed where the
simulations showed better (below).

    VDDA 3.0-3.6 V ─┬──────────────┬──────────────────┬──────────────┐
                    │              │                  │              │
        PD ─[ls_up]─┤  ptat_bias ──IC_P,IC_N──► ptat_core ──VP──► ref_buf ──VREFP─┐ (C_dec 4 pF)
                    │  (npn self-bias,         (9x npn13G2,  ─VN──► ref_buf ──VREFN─┤ (C_dec 4 pF)
                    │   start-up, 1:4)          1 : 8, TC corr.)                    │
                    │     │IB_BUF x2, IB_PRE                                        ▼
    INP ─────────────────────────────────────────────► cdac (bottom-plate, 2 x 1024 units of 4.5 fF)
    INN ─────────────────────────────────────────────►  TOPP,TOPN ──► preamp (hv PMOS pair, R loads)
                                                                          │ OUTP,OUTN (CM 0.4 V)
                                                       latch (StrongARM, PMOS input, VDDD) ◄─┘
                                                          │ CMP
    CLK ──► sar_ctrl (SystemVerilog → sg13g2 cells, VDDD) ◄─┘ ──► SMP_T, SMP_B, BP[9:0], BN[9:0], LATCH
                                                          └──► DOUT[9:0], DRDY

## Two commands

    make typ      # the main job: the whole macro as transistors at typical, converting +4 A
    make test     # the tests: logic benches, measurement-script tests, and the whole `signoff run`

Both do all their set-up (leaf netlists from xschem, the logic's cells from Yosys, the d_cosim
libraries from Verilator) on a machine of the `chip` kind, which carries ngspice, xschem, Yosys,
Verilator, Tcl and the IHP kit under PDK_ROOT. `.ci/run` installs the Debian packages it uses and
runs `make test`. Other targets: `make drift CORNER=slow`, `make wake`, `make netlists`, `make logic`;
`make ref-layout` and `make model-sndr` stop with a message until their parts exist.

**Sign-off.** The project needs `signoff`, the project's tested sign-off command, on PATH. `make
test` runs `signoff run signoff/mocshuntsar.toml`; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list
signoff/pending, which CI prints: the rows not met yet, with their best figures, and every part of the
specification not built yet.

## Results

Each figure names the run that made it: `signoff sim signoff/mocshuntsar.toml BENCH --corner C`
on 2026-12-19, transistors from the xschem schematics (no layout yet: every figure is
**schematic**), unless the row says otherwise. "Row" is the locked row (or the project's own);
met/missed is against its limit. Corners: typ (tt, 1.2/3.3 V, 27 C), slow (ss, 1.08/3.0 V, -40 C,
wcs passives and HBT), fast (ff, 1.32/3.6 V, 85 C, bcs). The whole `signoff run` of CI gives every
row at every corner and over the mismatch samples; its table is build/signoff/mocshuntsar/.

RESULTS_TABLE

## Pins

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | reference, buffers, preamplifier (sg13_hv) |
| VDDD | supply | 1.08-1.32 V | latch, DAC switch drive, logic |
| VSS | supply | 0 V | one ground; the shunt's low end may sit 0-0.2 V above it |
| INP, INN | in | analog | Kelvin sense of the shunt; CM 0-0.2 V; INP - INN > 0 for positive current |
| CLK | in | VDDD | 1 MHz, through the bench's 1 kOhm with 1 pF at the pin |
| PD | in | VDDD | 1 = every bias off (start-up too), logic held in reset, DOUT held. **Hold PD at 1 until both supplies are in range, and again whenever either drops out**: the logic has no power-on reset of its own (second review, case 4) |
| DOUT[9:0] | out | VDDD | last code, offset binary: code = 512 + 512 (INP - INN)/VREF |
| DRDY | out | VDDD | one CLK period high per new code; none before the first real code after PD |

## Changes to the plan, and why

- **VREF is 48.9 mV at 27 C, not 54.7 mV** (bench `core`). The plan's TC correction (an rhigh in
  Q1's emitter against an all-rppd loop) left +0.19% / +0.197% of residue at slow and fast, at the
  +-0.2% budget, because rhigh and rppd move differently over the resistor corners. The loop resistor
  is now rppd and rhigh in equal halves, and an rppd in the eight transistors' emitter subtracts
  11.6% of dVBE: the residue against the shunt's law is within +-0.03% at all three corners. So +-4 A
  spans about 82% of full scale (the brief says about 74%; no row binds it). docs/failures.md has
  the rest.
- **SMP_T falls on the rising edge of cycle 0, SMP_B on the falling edge half a clock later**, and
  cdac connects a reference only after its input switch is open (second review, case 2).
- **The d_cosim logic** is the same RTL; BN (= ~BP) is made in the top level for the cosimulation
  only, because ngspice's Verilator shim reads at most 32 bits of a vector (docs/failures.md).
- **The preamplifier's gain is 9.2, not 12**: an hv PMOS pair reaches gm/ID of about 23 at a usable
  size. Its 1200/1 um pair (set by sigma(Vos) <= 0.4 mV) adds about 4.2 pF to each top plate, so alpha
  is 0.52, not 0.9 (bench `noise`): the noise row misses (signoff/pending).
- **Benches start from zero** with the supplies ramped in 1 us and PD = 1 through the ramp: the
  self-biased loop has no unique operating point, and with every npn13G2 at zero current the operating
  point failed.

## Layout of the project

    cells/<cell>/<cell>.sch, .sym      xschem leaf cells (the only schematics); sizes argued beside each device
    spice/mocshuntsar.spice            the top level, hand-written: mocshuntsar (logic as cells),
                                       mocshuntsar_rtl (the same RTL in d_cosim), mocshuntsar_analog
    rtl/sar_ctrl.sv                    the logic; rtl/sar_ctrl_cosim.sv its d_cosim wrapper;
                                       rtl/synth.tcl (Yosys) and tools/v2spice.py make its cell netlist
    bench/<bench>.sp                   plain ngspice decks; bench/fixture.spice: shunt, clock, supplies
    bench/offset_search.sv             the offset bench's sequencer and input search (a bench part)
    bench/measure/*.tcl                the measurement scripts; tests/measure_test.tcl their tests
    tests/sar_ctrl_tb.sv, tests/offset_search_tb.sv   logic benches (Verilator)
    tests/faults/*.patch               planted faults (deliberate test bugs) for signoff's fault check
    signoff/mocshuntsar.toml           the configuration; mocshuntsar.limits.toml the locked copy;
                                       pending the open list
    docs/failures.md, docs/review.md   design failures met; the review table

Generated files (build/netlists, build/logic) are made by the Makefile and not committed.
