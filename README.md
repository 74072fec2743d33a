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
    INP ─────────────────────────────────────────────► cdac (bottom-plate, 2 x 1024 units of 6.8 fF)
    INN ─────────────────────────────────────────────►  TOPP,TOPN ──► preamp (hv PMOS pair, R loads, offset stored on series caps)
                                                                          │ OUTP,OUTN (CM 0.4 V)
                                                       latch (StrongARM, PMOS input, VDDD) ◄─┘
                                                          │ CMP
    CLK ──► sar_ctrl (SystemVerilog → sg13g2 cells, VDDD) ◄─┘ ──► SMP_T, SMP_B, BP[9:0], BN[9:0], LATCH
                                                          └──► DOUT[9:0], DRDY

## Two commands

    make typ      # the main job: the whole macro as transistors at typical, converting +4 A
    make test     # the tests: logic benches, measurement-script tests, and the whole `signoff run`

Both do all their set-up (leaf netlists from xschem, the logic's cells from Yosys, the d_cosim
libraries from Verilator, the drawn ptat_core's GDS from Magic) on a machine of the `chip` kind,
which carries ngspice, xschem, Yosys, Verilator, Icarus, Magic, netgen, KLayout, Tcl and the IHP kit
under PDK_ROOT. `.ci/run` installs the Debian packages it uses and
runs `make test`. Other targets: `make drift CORNER=slow`, `make wake`, `make netlists`, `make logic`,
`make logic-bench` (the logic's self-checking bench and reset test),
`make layout` (the drawn ptat_core), `make ref-layout` (that layout's DRC, LVS, extraction and block
bench through signoff/ptat_core.toml, then the drift bench on the extracted core, about 15 minutes);
`make model-sndr` (the model's long records at typical: a 65536-point tone and a ramp of 256
conversions a code, printed as SNDR, SFDR, ENOB, INL and DNL and drawn as doc/img/model_spectrum.png and
model_inl.png; about 11 minutes), `make plots SPEC_DIR=...` (the datasheet's other pictures from a
run's spec folder). These two draw with gnuplot, which the machine image lacks, so they install
Debian's gnuplot-nox first where it is missing (`make gnuplot`, as root); `make model-sndr` prints its
figures before that step. On a fresh clone of 2e3d58e with an empty HOME, on a machine without gnuplot,
`make model-sndr` built everything, printed SNDR 54.38 dB and INL 0.25 LSB, installed gnuplot and drew
both pictures (byte-identical to the committed ones) in 17.6 minutes.

**Sign-off.** The project needs `signoff`, the project's tested sign-off command, on PATH. `make
test` runs `signoff run signoff/mocshuntsar.toml`; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list
signoff/pending, which CI prints: the rows not met yet, with their best figures, and every part of the
specification not built yet.

## Results

Every figure in this section is from the whole `signoff run` of `.ci/run` on a clean clone of this
project (commit d99b2cd) on 2026-12-21, on this project's 8-core machine (116 minutes wall, 687
CPU-minutes as .ci/run printed them; a model bench of another tree ran beside it for its first 13
minutes, and a fault check for its last 5), unless a
row names another run. Every block is transistors from its xschem schematic except **ptat_core, which
is its Magic extraction** (C only; signoff labels rows "on the schematic", since the other blocks are
schematics). "Row" is the locked row or the project's own, and met or missed is against its limit.
Corners: typ (tt, 1.2/3.3 V, 27 C), slow (ss, 1.08/3.0 V, -40 C, wcs passives and HBT), fast (ff,
1.32/3.6 V, 85 C, bcs). The samples are the 10 fixed-seed mismatch samples at typ; each change of the
netlist draws them anew. The verdict of that run is **SIGNOFF OPEN** (spec 61 of 64 items passed; the three that failed, refbuf_stability, refbuf_kick and noise_full_current, are on signoff/pending with their attempts). The planted faults `dead_startup` (fails `bias_startup`), `dout_lsb_polarity` (fails
`logic_bench`) and `cdac_bit7_size` (fails `model_missing_codes`, 380 missing codes) were all caught, and
signoff/ptat_core.toml, with its fault `emitter_off_en` caught by LVS, read SIGNOFF PASS. No run stopped.
After that run `cdac_bit7_size` was aimed at `model_mismatch_missing` instead, for CI's time (its
model run was the last 22 minutes of the run): with the patch applied to a copy, `signoff sim
signoff/mocshuntsar.toml model_mismatch --corner typ` read 381-382 missing codes in every sample, in
1.9 minutes; the whole fault check has not run with that aim.

| Row (limit) | Figure | typ | slow | fast | 10 samples |
|---|---|---|---|---|---|
| Active power (<= 450 uW, typ) | typ.power_uw | 377.2 uW (VDDA 113.1 uA, VDDD 3.19 uA) | 208.9 uW, not judged (CR-11: `signoff sim ... typ --corner slow`, commit 38fa05b, Yosys cells) | 634.1 uW, not judged (VDDA 174.3 uA at 3.6 V, 85 C; the same at fast) | |
| Conversion at typical, logic as cells (+-2 LSB) | typ.code_error_lsb | -1.20 LSB (code 892, ideal 893.20 from VREF 53.73 mV) | | | |
| Reference's largest move between the ten decisions, own row (<= 5 uV) | typ.ref_err_decision_uv | 4.98 uV | | | |
| Conversion at every corner: spread of reading - code (<= 1.5 LSB) | drift.decision_spread_lsb | 0.78 LSB | 1.06 | 1.26 | |
| Gain drift after the 27 C correction (+-1.5%) | drift.gain_drift_pct | 0.144% | 0.171% | 0.112% | 0.11-0.35% in all ten |
| Gain drift from the codes alone, own row (1.5%) | drift.gain_drift_codes_pct | 0.000% | 0.265% | 0.260% | |
| +4 A code at 27 C, own rows (<= 1002: 2 mV of offset below 1023) | drift.code_p4_27 | 892 | 889 | 897 | 867-924 in all ten |
| Offset before trim (<= 2 mV) | offset.offset_uv | 10 uV | 10 uV | 10 uV | 30-430 uV in all ten |
| Offset after the 27 C zero reading, in codes (<= 400 uV) | offset.offset_shift_uv | 22.9 uV | 22.9 uV | 18.4 uV | 14-186 uV in all ten |
| Input-referred noise at 85 C (<= 70 uV, estimate) | noise.noise_uv | 49.2 uV | 47.3 uV | 51.6 uV | |
| Noise at +4 A, 85 C, with the reference chain's .noise, own row (<= 70 uV, estimate) | noise.noise_p4_uv | 69.8 uV | 67.1 uV | 72.9 uV **missed** | |
| Wake-up from PD release, both supply orders (<= 25 us) | wake.wake_us | 18.99 us | 18.99 us | 18.99 us | |
| Power-down current, fast 85 C, worst clock state (<= 2 uA) | pd.pd_current_ua | | | 1.497 uA | |
| ... CLK stopped high / stopped low / running at 1 MHz, own rows (<= 2 uA) | pd.pd_current_high_ua, _low_ua, _run_ua | | | 1.362 / 1.367 / 1.497 uA | |
| Power-down with VDDD at 0, VDDA ramped, worst of -40/27/85 C, own row (<= 2 uA) | pd_vddd.vddd0_ua | 0.00044 uA | 0.00024 uA | 0.0015 uA | |
| Every collector below 1.5 V at VDDA 3.6 V | collector.vc_max_v | 0.876 V | 1.012 V | 0.739 V | |
| VDDD lost while converting: ls_up reads power-down, own rows (PD_HV >= 0.9 VDDA; loop <= 0.05 uA) | collector.vddd_drop_pd_frac, vddd_drop_loop_ua | 1.00, 1.6e-05 uA | 1.00, 1.6e-05 uA | 1.00, 7.3e-06 uA | |
| Reference buffer's phase margin, loop broken at FB, the core at IN, worse load (>= 60 deg) | refbuf.pm_deg | 61.1 deg | 62.9 deg | 59.0 deg **missed** | |
| Reference buffer's error 450 ns after a 40 fC kick, the core at IN, own row (+-5 uV) | refbuf.kick_err_uv | -3.7 uV | 8.2 uV **missed** | -0.1 uV | |
| Bias start-up: loop current at 27 C after the ramp (>= 1 uA) | core.loop_ua | 2.52 uA | 2.14 uA | 3.05 uA | |
| Logic's self-checking bench and reset test (0 failures, 0 unknown outputs) | logic.failures, logic.reset_unknowns | 0, 0 | | | |
| Model gain drift less the transistors' (<= 0.3 pp) | model.drift_agreement_pp | 0.027 pp | 0.014 pp | 0.085 pp | |
| ... the model's gain drift and the transistors' at -40 / 85 C (drift deck cut to -4 and +4 A) | model.model_gain_*_pct, transistor_gain_*_pct | -0.022 / +0.016%; -0.027 / -0.011% | +0.001 / +0.002%; -0.012 / +0.008% | -0.038 / +0.025%; -0.027 / -0.060% | |
| SNDR, -1 dBFS tone of 8192 conversions at 27 C (>= 54 dB, stretch) | model.sndr_db | 54.33 dB (SFDR 81.2 dB, ENOB 8.90) | | | |
| INL from a ramp of 64 conversions a code (+-1 LSB, stretch) | model.inl_lsb | 0.30 LSB (DNL 0.33 LSB) | | | |
| No missing code, own row | model.missing_codes | 0 | | | |
| INL over the DAC's capacitor mismatch, noise off, own rows (+-1 LSB, no missing code) | model_mismatch.inl_lsb, missing_codes | | | | 0.04-0.17 LSB, missing codes 0-0 (DNL 0.06-0.30 LSB) |
| Routed logic: routing DRC, antenna and unrouted nets (0) | flow.violations | 0 | | | |
| Routed logic: worst setup or hold slack at the slow and fast Liberty, 5% derate (>= 0) | flow.worst_slack_ns | 0.121 ns (setup 48.5 / 49.4 ns, hold 0.289 / 0.121 ns at slow / fast) | | | |
| Routed: LATCH gate margin (FR-11) and SMP_B after SMP_T (second review, case 2), own rows (>= 0) | flow.latch_gate_margin_ns, smp_order_margin_ns | 0.320 ns, 499.8 ns | | | |

The offset figures at the corners are bounds set by the search, not measurements (CR-7): the search
ends in a bracket of 20 uV, so an offset of 10 uV means that the threshold lies within 10 uV of zero,
and a shift of 22.9 uV is that bracket carried through the shift's formula at -40 C. The samples'
offsets lie well above the bracket.

More from the same run: alpha_diff 0.958 / 0.967 / 0.946 and VREF
53.09 / 53.37 / 52.61 mV in the drift runs at 27 C (typ / slow / fast); wake: VREF within
0.5 LSB of its settled value 2.49 / 3.68 / 1.81 us after the release; pd at fast: VDDA
NA uA of the worst state, the logic 1420 nA of it, CLK's swing at the pin 1.32 V; the noise
bench's reference at 85 C, VREFP - VREFN through the preamp's pole, 66.4 / 64.6 / 68.3 uV, and
the +4 A code there 893.3 / 890.0 / 897.9.

The model's parameters at typ, from the same run (printed by the bench `model` with the run of each):
VREF 41.675 / 53.724 / 64.153 mV at -40 / 27 / 85 C, C_side 6.983 pF,
alpha 0.9572, sampled noise 37.0 uV, comparator noise 26.6 uV, the reference chain's
noise on VREF 61.5 uV (.noise of the chain at 27 C; it was the typed 59.3 uV), offset -0.022 LSB; the gain
error for the shunt 1 C warmer than the core 0.335% (CR-8). `make model-sndr` (long records, typ,
2026-12-21, commit 13dd83c, with the typed reference noise): SNDR 54.38 dB, SFDR 89.1 dB, ENOB 8.91,
INL 0.25 LSB, DNL 0.14 LSB; it has not been run with the chain's reference noise.

Blocks (own rows and the plan's budgets), from the same run (the same figures as `signoff sim
signoff/mocshuntsar.toml BENCH --corner C`):

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| core: VREF at 27 C (extracted core) | 53.73 mV | 54.18 mV | 53.08 mV | core |
| core: residue against the shunt's law at -40 / 85 C (+-0.2%) | +0.021 / -0.014% | -0.002 / -0.001% | +0.037 / -0.016% | core |
| latch: decides 10 uV (<= 100 ns), inputs at VB + 30 mV | 29.5 ns | 45.9 ns | 21.2 ns | latch |
| cdac: break-before-make (>= 1 ns) | 6.08 ns | 6.49 ns | 5.96 ns | cdac |
| cdac: C_side | 6.99 pF | 7.65 pF | 6.32 pF | cdac |
| cdac: trial error 450 ns after 512 -> 768 (<= 5 uV) | 0.003 uV | 0.000 uV | 0.009 uV | cdac |
| cdac: lowest top plate when SMP_B rises, no preamp load (>= -0.3 V, FR-8) | -0.0023 V | -0.0019 V | -0.0027 V | cdac |
| ref_buf, the core at IN: loop gain at 10 Hz (C_dec alone), gm, current | 99.6 dB, 136 uS, 18.5 uA | 100.2 dB, 109 uS, 11.2 uA | 95.9 dB, 168 uS, 28.6 uA | refbuf |
| ref_buf, the core at IN, loop at FB on C_dec alone (VP / VN): ugf, phase margin, gain margin | 2.24 MHz, 61.3 / 61.1 deg, 14.2 dB | 1.78 MHz, 62.9 / 62.9 deg, 15.0 dB | 2.78 MHz, 59.4 / 59.0 deg, 13.3 dB | refbuf |
| ref_buf, the core at IN, loop at FB with the cdac at code 512 (VREFP / VREFN) | 1.67 MHz, 70.8 / 70.5 deg, 16.5 dB | 1.30 MHz, 72.6 / 72.6 deg, 17.4 dB | 2.12 MHz, 68.5 / 68.1 deg, 15.4 dB | refbuf |
| ref_buf, the core at IN: loop current, error 450 ns after a 40 fC kick on 4 pF (+-5 uV) | 2.52 uA, -3.7 uV | 1.52 uA, 8.2 uV | 3.88 uA, -0.1 uV | refbuf |
| preamp: gain to the storage nodes, VB (latch CM), tau | 7.16, 0.316 V, 37.5 ns | 7.53, 0.268 V, 44.7 ns | 6.65, 0.344 V, 30.9 ns | preamp |
| preamp: error 450 ns after a full step, the offset stored first (+-5 uV) | 0.51 uV | 3.21 uV | 0.04 uV | preamp |
| preamp: the same at 85 C, own row `preamp_settle_hot` (+-5 uV) | 0.60 uV | 4.49 uV | 0.04 uV | preamp |
| preamp: smallest input-pair Vsd at input CM 0 (storage) and 0.3 V | 0.95 V | 1.04 V | 0.90 V | preamp |

Crossed corners (ss hot, ff cold, ff hot at the low supplies, ss cold at the high supplies, slow MOS
with best-case passives and the reverse): doc/crossed-corners.md, with the command of each run.

**ptat_core drawn** (doc/img/ptat_core_layout.png). layout/ptat_core.tcl draws the nine npn13G2 as a
3x3 common centroid (Q1 in the centre), RA and RC below, a substrate ring around: 32 x 35 um,
1129 um2. signoff/mocshuntsar.toml simulates its extraction in every row.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| DRC errors (kit deck), LVS | 0, match (11 devices, 3 ports) | | | `signoff run signoff/ptat_core.toml` in the same CI run (SIGNOFF PASS) |
| Planted layout fault `emitter_off_en` (Q5's emitter left off EN) | LVS fails, as it must | | | same run (its fault check) |
| Wiring capacitance, extracted | 32.3 fF (VN-VSS 10.2, EN-VSS 9.1, VN-EN 5.6, EP-VSS 2.3, VP-VSS 1.6) | | | the layout's run of 2026-12-20 (the layout has not changed since) |
| alone: VREF at 27 C, 10 uA PTAT each side | 53.73 mV | 54.04 mV | 53.43 mV | same CI run |
| alone: residue against the shunt's law -40 / 85 C (+-0.5%, own row) | -0.11 / +0.22% | +0.10 / +0.05% | -0.33 / +0.39% | same (ideal currents: no loop cancellation) |

## Pins

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | reference, buffers, preamplifier (sg13_hv) |
| VDDD | supply | 1.08-1.32 V | latch, DAC switch drive, logic |
| VSS | supply | 0 V | one ground; the shunt's low end may sit 0-0.2 V above it |
| INP, INN | in | analog | Kelvin sense of the shunt; CM 0-0.2 V; INP - INN > 0 for positive current |
| CLK | in | VDDD | 1 MHz, through the bench's 1 kOhm with 1 pF at the pin |
| PD | in | VDDD | 1 = every bias off (start-up too), logic held in reset, DOUT 0. **Hold PD at 1 until both supplies are in range, and again whenever either drops out**: the logic has no power-on reset of its own (second review, case 4) |
| DOUT[9:0] | out | VDDD | last code, offset binary: code = 512 + 512 (INP - INN)/VREF. DOUT reads 0 while PD is 1 and after the release until the first DRDY |
| DRDY | out | VDDD | one CLK period high per new code; none before the first real code after PD |

## Conversion timing

One conversion is 12 cycles of CLK. The logic's cycle count changes on each rising edge, and CMP is 1
when the P top plate is above the N top plate, so a trial bit is kept when CMP is 0.

| Edge | Action |
|---|---|
| Rising edge into cycle 11 | Bit 0 is taken, DOUT is loaded, DRDY is high for this cycle, SMP_T rises |
| Falling edge in cycle 11 | SMP_B rises (bottom plates track the input, top plates already at VSS) |
| Rising edge into cycle 0 | SMP_T falls (the sampling instant) |
| Falling edge in cycle 0 | SMP_B falls, then cdac connects the MSB trial (cdac owns the break-before-make) |
| Falling edges of cycles 1 to 10 | LATCH is high for the low half (decisions on bits 9 to 0) |
| Rising edges into cycles 2 to 11 | The previous decision is taken and the next trial is applied |

PD resets the logic at once, and a two-flop synchroniser releases it on the second rising edge after
PD falls. The first conversion starts WAKE_CYCLES (5) clocks later, so the first DRDY comes on the
19th rising edge after PD falls (17 after the release edge) and carries a real code. An illegal cycle
count returns to cycle 11 without a DRDY. While the reset is held, a clock gate stops CLK to every
flop but the synchroniser's two. The gate opens for the first edge after the release edge, which is
the first edge the logic would count without it, so none of these timings moves.

## Benches

Every bench is a plain ngspice deck in bench/, run by `signoff sim signoff/mocshuntsar.toml BENCH
--corner C` and by the whole `signoff run`. Each starts from zero with the supplies ramped (the
self-biased loop has no unique operating point), and each prints the state its figures rest on
(VREF, the loop current, the time reached) beside the figures, so a dead circuit or a run that stopped
early fails an own row. The system benches simulate every analog leaf as transistors. The logic is the
kit's cells in `typ` and `pd`, and the same RTL in ngspice's d_cosim in `drift` and `wake`.

| Bench | What it drives | What it reads |
|---|---|---|
| typ | The whole macro with the logic as cells, +4 A at a common mode of 0.1 V, PD released at 1.2 us | The first code against the ideal code 512 + 512 Vin/VREF from VREF at the ten decisions, the active power over that conversion, VREF's largest move between the decisions (DR-10) |
| drift | At -40, 27 and 85 C, five conversions: -4, 0, +4 A at a common mode of 0 V, then +4 and -4 A at 0.2 V | Each code, and a reading below one LSB (the bit-0 trial code less the top-plate residue over alpha_diff from the MSB and bit-8 trials of the same conversion, FR-3). bench/measure/drift.tcl gives the gain drift after the 27 C correction, the code-only drift and the spread of reading less code |
| offset | The analog macro under the bench's own sequencer (bench/offset_search.sv in d_cosim): sample, MSB trial, decision, 3 clocks a step, the input bisected inside one transient per temperature, 9 decisions at 0 V and 8 at 0.2 V to a 20 uV bracket | bench/measure/offset.tcl gives the offset before trim and its shift after the 27 C zero reading, carried in codes with VREF at each temperature (FR-1); the shift in volts beside it, unjudged |
| wake | Power-up in both supply orders with PD held at 1, PD released 10 ns after a rising CLK edge, +4 A | bench/measure/wake.tcl gives the time from the release to the first code within 2 LSB of the settled one; the bench prints VREF's settling time and its error at the first MSB decision (FR-6) |
| pd | The macro in power-down from the power-up, PD = 1, logic as cells (their leakage counted); CLK through 1 kOhm and 1 pF held high to 6 us, low to 9.5 us, then running at 1 MHz | The current from each supply branch in each clock state (4-6, 7-9 and 11-14 us); the figure is the worst state |
| pd_vddd | The same macro with VDDD held at 0 while VDDA ramps, at -40, 27 and 85 C | Each VDDA branch 1.06-1.11 ms after the ramp |
| collector | Three copies of ls_up, ptat_bias and ptat_core at VDDA 3.6 V: PD toggled; VDDA ramped with VDDD at 0; VDDD dropped while PD = 0 | The highest npn13G2 collector in every state; PD_HV and the loop current after VDDD fell (DR-12) |
| core | ls_up, ptat_bias and ptat_core at -40, 27 and 85 C, ideal loads on the bias outputs | VREF, its residue against the shunt's law and against an exact PTAT, the loop current, VP and VN at the ends of the range |
| refbuf (command) | Two copies of the reference chain (ls_up, ptat_bias, ptat_core with 0.2 pF on VP and VN): in one, a ref_buf on VP and one on VN, each on C_dec alone; in the other, the two ref_buf driving a cdac at code 512 into the preamp. IN from the core, IBIAS from ptat_bias, PD through ls_up. bench/refbuf.tcl runs the deck's start-up first and gives its last state to the analyses as nodesets | The loop gain of each buffer broken at FB by double injection (phase margin, unity-gain frequency, gain margin), the error 450 ns after a kick on 4 pF, gm, the loop current and VP, VN at the operating point; the offset also on a third ref_buf with an ideal input |
| preamp | One preamp loaded by a latch in reset, its offset stored first | Gain, bandwidth, input capacitance, noise at a decision and of the stored sample, settling 450 ns after a full step, the pair's Vsd at input CM 0 and 0.3 V |
| latch | One latch with inputs alternating -10 uV and +10 uV at VB + 30 mV | Decision time for 10 uV, the sign of four decisions, reset current, energy |
| cdac | The cdac alone with ideal control levels and references through 50 Ohm | alpha, C_side and the top plate's parasitic, transfer error, trial settling, switch injection, break-before-make, the lowest top plate when SMP_B rises |
| noise | The cdac, the preamp and a linearised copy of the latch's input stage (DR-11), and the reference chain as at the top level loading a cdac at the +4 A code into a preamp, .noise at 85 C | The input-referred estimate sqrt(2kT C_tot / C_side^2 + comparator / alpha^2) with every part; VREF's noise through the preamp's pole, and the noise at +4 A with it (WR-2) |
| ptat_core_alone | The core fed by exact PTAT currents (signoff/ptat_core.toml) | VREF at 27 C and its residue against the shunt's law |
| model (command) | bench/model_ref.sp (the analog macro with its logic pins static, -40, 27, 85 C), bench/model_dac.sp (cdac, AC into held top plates), the noise deck at the corner, the drift deck cut to -4 and +4 A, then the model in Verilator | The parameters the model takes (VREF, the buffers' offsets and the shunt at each temperature, each bit's capacitance, alpha, three noise sources, the offset), the model's gain drift and the transistors', their agreement, the gain error for 1 C between shunt and core, SNDR, SFDR, ENOB, INL, DNL and missing codes |
| model_mismatch (command) | bench/model_dac.sp at each mismatch sample and bench/model_ref.sp at 27 C at typical, then the model's ramp with its noise off | INL, DNL and missing codes at each sample, each bit's capacitance and bit 9's error |

## Changes to the plan, and why

- **VREF is 53.7 mV at 27 C** (bench `core`; the specification's 53.8 mV, FR-4). The plan's TC
  correction (an rhigh in Q1's emitter against an all-rppd loop) left +0.19% / +0.197% of residue at
  slow and fast, because rhigh and rppd move differently over the resistor corners; a first fix (the
  loop resistor in equal rppd/rhigh halves, an rppd in the eight's emitter subtracting 11.6%) held the
  residue but gave 48.9 mV, which clips +4 A at -2.85 sigma of the npn13G2 mismatch. Now RA (rhigh, in
  Q1's emitter) adds 5% and RC (rppd, in the eight's emitter) subtracts 8%: with the loop in equal
  halves both take the same slope off dVBE and the corner ratio of rhigh to rppd drops out to first
  order. Residue within +-0.04% at the three corners and six crossings; +-4 A spans 74% of full scale.
- **SMP_T falls on the rising edge of cycle 0, SMP_B on the falling edge half a clock later**, and
  cdac connects a reference only after its input switch is open (second review, case 2). **cdac also
  opens the references while SMP_T is high** (REF_EN = NOR(SMP_T, SMP_B, SMP_BD)): resetting the top
  plates with the bottoms still on the references drew 4.5 pC a side from VREFP/VREFN, and at slow VREF
  was 10% off at the next MSB decision (doc/failures.md). The top-plate dip when SMP_B rises (FR-8) is
  now -2 mV.
- **cdac: 6.82 fF units, 172 transistors** (was 4.5 fF, 494; FR-2, FR-5). C_side 6.98 pF for the noise
  budget; per bit two NAND2 drive both halves (BN = ~BP, so the gate that puts P bit i on VREFP also
  puts N bit i on VREFN) and each reference switch is one lv PMOS. The schematic is generated by
  cells/cdac/cdac_gen.py. Each bit's 2^i units are simulated as one cap_cmim with their total area and
  perimeter (a long thin rectangle): the kit's model gives it the same capacitance and, under its area
  law (1%/sqrt(area)), the same mismatch as 2^i separate units. 22 capacitors instead of 2048 took
  about a quarter off each time point of the whole-macro benches (a 30 us piece of the drift deck at
  27 C, both netlists run side by side on 2026-12-20: 148 s against 110 s), for CI's time (CR-5). The
  layout will place the units.
- **WAKE_CYCLES is 5** (was 8). The reference settles within 0.5 LSB 3.7 us after the release at slow,
  the slowest of the locked and crossed corners, and the first MSB trial now comes 7.5 us after the
  release: 3.8 us of margin against the plan's 2 us (DR-7, FR-6). The first code comes 3 us sooner and
  every whole-macro bench is 3 us shorter at each start-up.
- **The preamp has a power-down input** (PD_HV, CR-1). MLP holds its switch level shifter's AZX at VSS
  in power-down. AZ (SMP_T) is at 0 V without VDDD, so AZX floated near 1.4 V and ML3/ML4 drew 25-30 uA
  from VDDA; with VDDD at 0 the macro now draws at most 1.5 nA from VDDA (fast, 85 C).
- **ref_buf has its feedback input as a port, FB**, tied to OUT at the top level (CR-2). The refbuf
  bench breaks the loop there by double injection, on C_dec alone and with the cdac at code 512. The
  input pair's gate on OUT puts the unity-gain frequency near 2.2 MHz, not the 5.4 MHz of the hand
  estimate. With an ideal source at IN the margin was 66-67 deg on C_dec alone, the worse load. Since
  the bench drives IN from the core and IBIAS from ptat_bias, as at the top level (WR-3), it is 59 deg
  at fast, below the locked row's 60 deg, because the core's source impedance adds a pole and
  ptat_bias gives the buffer 30% more current at fast than the ideal bias did. That row is open on
  signoff/pending until the buffers change with the noise repair.
- **DOUT is cleared in reset** (CR-4). Held through PD, it read as unknown in a four-state simulation
  from power-up until the first conversion. DRDY marks the first real code.
- **The preamplifier stores its offset** (FR-2): while SMP_T = 1 both inputs sit at VSS, and its
  outputs, through 6 pF series capacitors, are pulled to VB (the latch's input level) through hv
  switches and 16 kOhm. So its pair can be small (200/0.75 um hv PMOS, 0.25-0.36 pF a side,
  neutralised), and alpha_diff is 0.95-0.97 instead of 0.52. Gain 6.6-7.8, 44 uA from VDDA at typ. The
  pair was 400/0.5 um until the offset after trim missed in two mismatch samples: the offset is stored
  at input CM 0 V and used at the conversion CM (0.4-0.8 V), and the kit gives each device a length
  mismatch of 3 nm whatever its size, which at that move shows as a gate-charge difference (the top
  plates move apart, as W dl) and an output-conductance difference (as dl/L^2). 200/0.75 um cut that
  part by 3.2 at the storage nodes, for 3.5 uV more noise at fast (doc/failures.md, "Reference core,
  benches and the whole macro", entry 11). New port AZ on
  the preamp (= SMP_T). The storage must forget the previous conversion within the 1 us of SMP_T: with
  250 kOhm (1.5 us) half of the last decision's kickback survived and codes sat 1-2 LSB off their
  readings (the decision spread, now the locked row `conversion_corners`). Now the switches take their gate from VDDA through a level shifter
  in the preamp (Ron 1-2 kOhm instead of 8-141 kOhm from VDDD), RS is 16 kOhm (tau 190-280 ns with the
  load in the loop: 0.5-2.7% left after the window), and a 20/0.13 um switch shorts the preamp's inputs
  while storing, because SMP_B rises inside the storage window and kicks the top plates apart by up to
  17 mV for 40 ns (doc/failures.md, "Reference core, benches and the whole macro", entry 9). Cost: about 1 uV of noise, and 0.1% of gain between
  the two common modes.
- **The latch integrates** for 16-57 ns on 0.73 pF with a weak tail (was 0.5 ns), so its noise over
  the preamp's gain is 5-8 uV; it still decides 10 uV within 100 ns at every corner and crossing. Its
  TAIL is held at VSS in reset (floating, it followed the lower input and pulled the storage nodes apart).
- **0.2 pF on each core node** (top level). The drift bench's mismatch samples 1, 4 and 7 stopped in
  the core's Q1 10-30 ns after clock edges, when the trial kicks reach the core through the buffer's
  input pair (doc/failures.md, "Reference core, benches and the whole macro", entry 10). 8 kOhm in
  series with the buffer's input also cured those runs but slowed the reference's recovery from the
  kicks (VREF settled 10.9 us after release at slow instead of 3.7); 1 pF stopped typ's start-up.
- **ls_up trips to power-down if VDDD goes while converting** (DR-12; the plan's ls_up covered the
  power-up only). A PD pin in the VDDD domain cannot be held at 1 once VDDD is gone, so the macro
  must notice it. MTRIP, a 0.5/30 um hv PMOS on the bias's gate line PG (a new port of ptat_bias and
  ls_up), feeds 45-70 nA into the level shifter's node XO: while VDDD holds INB high, MN2 sinks it;
  without VDDD it lifts XO, the latch flips to PD = 1 (0.3 us after VDDD reached 0, at fast), and PD_HV
  shuts the bias and with it MTRIP. No current in power-down (PG at VDDA), 45-70 nA while converting.
  Bench `collector`, part C (MTRIP's current from a private copy of its fast run).
- **The d_cosim logic** is the same RTL; BN (= ~BP) is made in the top level for the cosimulation
  only, because ngspice's Verilator shim reads at most 32 bits of a vector (doc/failures.md).
- **Benches start from zero** with the supplies ramped in 1 us and PD = 1 through the ramp: the
  self-biased loop has no unique operating point, and with every npn13G2 at zero current the operating
  point failed. Every bench runs with gmin = 1e-11, set once in the configuration's [spice] options (Q1
  with its emitter resistor stalled the step otherwise; the block benches' figures move by less than
  0.1 uV with it). Trapezoidal integration and larger step tolerances were tried for CI's time and not
  taken: the top plates ring under trap, and every step change so far has moved Q1's stall
  onto another run (the configuration's comment has the runs). reltol 5e-4 in the drift and offset
  decks (39% fewer Newton iterations) was tried too and not taken: at slow it turned codes by up to 4.5
  LSB that 1e-4 decides right (doc/failures.md, "Reference core, benches and the whole macro", entry 12).
- **The model's transistor comparison is the drift deck cut to -4 and +4 A at a common mode of 0 V**
  (two conversions a temperature, 31.8 us instead of 67.8 us: about 7 minutes a corner instead of
  18), so the model bench fits its 12 minutes. Its readings equal the full drift run's at the same
  corner (typ: 131.358 and 892.593 at -40 C in both). The gain drift compared is the signed gain at
  -40 and 85 C against 27 C, both read below one LSB with the model's noise off.
- **The model's offset comes from that transistor run**, not from a block run: at the corners the kit's
  devices carry no mismatch, so no block bench gives a comparator offset, and the converter's own
  offset (charge injection, the dummy unit's half LSB) shows only in the whole macro. It moves no
  figure that the model is judged on.
- **The routed cells are in `typ`, `pd` and `pd_vddd`** instead of the Yosys netlist. The flow first
  added port buffers and a clock tree (215 cells against 155), and the power-down current at fast
  rose from 1.40 to 1.78 uA (VDDD's leakage). Both are gone now (below): 166 routed cells.
- **The clock is gated while PD holds the logic in reset** (WR-1). With CLK running through the
  fixture's 1 kOhm and 1 pF, every flop and the clock tree toggled in reset, and the macro drew
  3.14 uA at fast, 85 C. Now CLK reaches only the synchroniser, the clock gate and LATCH's gate, the
  top level's second clock buffer is a buf_1 (was buf_4), and the gated side has one buf_1 for each
  8 flops instead of a tree. `pd` at fast (commit 9a83d82) reads 1.36 uA with CLK stopped high,
  1.37 uA stopped low and 1.50 uA running (VDDD 1.495 uA, VDDA 2 nA), so the running clock sets the
  figure. The same states at 27 and -40 C gave at most 0.35 and 0.18 uA (the bench with all three
  temperatures, commit 656d5de). The typ bench (commit 656d5de) gave 377.2 uW (VDDD 3.19 uA) and code
  892, as before. The leakage of the stopped logic, 1.28-1.29 uA at fast, 85 C, is what is left, and
  by the kit's slow Liberty (cell_leakage_power) the 34 reset flops carry half of it.

## Noise budget at fast, 85 C (FR-2, WR-2)

From the noise bench at fast in the whole CI run of RUNCOMMIT (below): the estimate the specification
asks for is kT/C of the DAC plus the preamplifier's and the latch's .noise, referred to the DAC input
with alpha_diff. The preamp's bias (7.74 uA) and the latch's input level VB (0.446 V) are read from the
reference chain's operating point in the same deck, not typed. Each decision also compares the held
input with the fraction |code - 512|/512 of VREF, so the reference's noise adds in proportion to the
current. The bench takes it from .noise of the chain as placed (ls_up, ptat_bias, the drawn core with
0.2 pF on VP and VN, both buffers on 4 pF, the DAC at the +4 A code, the preamp's input pole) and
prints the noise at +4 A, which the own row `noise_full_current` holds to the specification's 70 uV.

| Part | at the comparator input | at the DAC input (/ alpha 0.946) |
|---|---|---|
| kT/C, C_side 6.32 pF, Cp 0.36-0.41 pF, larger of top plates at 0 V and at 0.5 V (FR-10) | | 40.8 uV |
| preamp at a decision (gain 7.97) | 26.5 uV | 28.0 uV |
| preamp's stored sample (storage kT/C and the preamp's noise in the storage loop's band) | 11.2 uV | 11.8 uV |
| latch over the preamp's gain (63.4 uV / 7.97; integration 18 ns) | 8.0 uV | 8.4 uV |
| comparator in all | 29.8 uV | 31.6 uV |
| **estimate at zero input (row `noise`)** | | **51.6 uV** |
| reference, VREFP - VREFN through the preamp's pole (98.2 uV before it) | | 68.3 uV at full scale |
| reference at +4 A (code 897.9, k = 0.754) | | 51.5 uV |
| **estimate at +4 A (row `noise_full_current`, 70 uV)** | | **72.9 uV, missed** |

At typ the same bench gives 49.2 uV at zero input and 69.8 uV at +4 A, at slow 47.3 and 67.1 uV. The
estimate at zero input fell from 53.8 to 51.6 uV at fast when the preamp's bias and VB came from the
chain (7.74 uA and 0.446 V, where the typed PTAT sources gave 5.97 uA and 0.377 V at 85 C). The reference's part is each
buffer's own noise, about 3 kT/C on C_dec, peaked by the core's source impedance near 1-3 MHz: its
repair is open (signoff/pending, noise_full_current).

## The model

model/sar_analog.sv is the converter's analog half in real numbers, around the logic's own RTL
(rtl/sar_ctrl.sv), so the bit order, the timing and DOUT are the logic's. When SMP_T falls it holds
the input with the converter's offset and, with noise on, one draw of the sampled noise (kT/C and the
preamp's stored sample). At each rising edge of LATCH the top plates' difference for the trial code D is

    V_top = (2 VREF sum(C_k b_k) - C_side VREF - C_side V_held) / C_tot

and CMP is its sign with the comparator's noise (preamp and latch) added. VREF carries the buffers'
noise at each decision. The shunt follows the fixture's law, R(T) = R(27 C) (1 + slope (T - 27 C)),
at the core's temperature plus a shunt-to-core difference (CR-8). A conversion is read below one LSB
as the transistor benches read it: the last trial code less V_top over alpha VREF / 512.

| Parameter | From (run by the `model` bench at the same corner) |
|---|---|
| VREF at -40, 27 and 85 C, with the buffers' offsets | bench/model_ref.sp: VREFP - VREFN of the analog macro, 7.8 us after the release |
| The shunt's resistance at the three temperatures | bench/model_ref.sp: the fixture's shunt at 1 A |
| C_k of each bit and C_side | bench/model_dac.sp: the charge a step on VREFP moves into the held top plates |
| alpha = C_side / C_tot | bench/noise.sp |
| Sampled noise, comparator noise, the buffers' noise at full scale | bench/noise.sp at the corner's temperature (an estimate from .noise, as the noise row is) |
| Offset | the drift deck's -4 and +4 A readings at 27 C |

Nothing is typed into the model: the driver (model/bench.tcl) reads each block run's record or
printed figures and passes them as plusargs, and prints them with the run that gave each. The drift
part runs with the noise off; the tone (8192 conversions of a -1 dBFS coherent tone, 67 cycles) and
the ramp (64 conversions a code) run with it on, from one fixed seed. bench/measure/sndr.tcl (a
four-parameter sine fit and an FFT in Tcl) and bench/measure/inl.tcl (code density, end-point INL)
read them. tests/sar_ctrl_tb.sv, the logic's self-checking bench, runs the logic against the same
model with ideal parameters.

The model runs at the three corners, where the kit's capacitors and transistors carry no mismatch, so
its DAC weights are those of the drawn sizes and its INL and SNDR are those of a nominal array with
noise.

The bench `model_mismatch` (model/mismatch.tcl) runs the model over the DAC's capacitor mismatch. At
each of the 10 fixed-seed mismatch samples at typical it runs bench/model_dac.sp with the sample's
models for each bit's capacitance and C_side, then bench/model_ref.sp cut to 27 C with the typical
models for VREF, so that only the DAC changes between samples. The model then runs its ramp alone (64
conversions a code) with its noise off, so the figures are those of the capacitors alone, and
bench/measure/inl.tcl gives INL, DNL and missing codes. The bench also prints bit 9's error against
half of C_side, which shows that the samples differ. The drift deck is not run, so the model takes no
offset, which the end-point INL does not see. The kit gives cap_cmim a mismatch of 1%/sqrt(area in
um2), and each bit is one cap_cmim with its units' summed area, so each bit has one draw with the
spread of its units' sum. A binary DAC depends on the bits' totals alone, so you get the unit array's
INL and DNL under random mismatch, without gradients across the array. The rows `model_mismatch_inl`
(+-1 LSB) and `model_mismatch_missing` (none) must hold at every sample.

## Routed logic

sar_ctrl goes through the stock OpenROAD flow (ORFS under $FLOW_HOME, platform ihp-sg13g2) by one
script, flow/run.sh. `make flow` runs it in build/flow, and the bench `flow` (`make -s flow-bench`)
runs it in signoff's run folder, on one thread, in about 2.5 CPU-minutes. The script counts the
detailed router's last DRC, the antenna violations and the unrouted nets, then times the routed
netlist in OpenSTA with the flow's own extraction at the kit's slow and fast Liberty, one loaded at a
time, with the 5% derate of flow/sar_ctrl.sdc. It also prints two margins of the review: the LATCH
gate margin, the earliest latch_en change at the gate less the latest CLK rise there (FR-11), and the
sampling-order margin, the earliest SMP_B fall less the latest SMP_T fall (second review, case 2).
The flow is given the kit's Liberty files, because the platform's copies are an older revision, and
its pins sit on the top and bottom edges only, because Metal3 pins at the side edges land between
the power ring's via stacks.

The clock gate in the RTL (module sar_ctrl_clock_gate) is the kit's sg13g2_lgcp_1 when Yosys reads
it with SYNTHESIS defined, and the same latch and AND gate in Verilator, Icarus and d_cosim. The flow
builds no clock tree. Before clock tree synthesis, flow/clock_gates.tcl puts one buf_1 after the gate
for each group of at most 8 flops (the kit's fanout limit), and TritonCTS then leaves every clock net
to its driver. The ports are not buffered either. At 1 MHz neither is needed, and every such buffer
leaks in power-down. Hold is timed at the fast Liberty as before.

`make logic` writes the routed cells as build/logic/sar_ctrl_routed.spice (tools/v2spice.py, in the
port order of the Yosys netlist, without wire parasitics), and the benches `typ`, `pd` and `pd_vddd`
simulate them. `make flow-spice` converts once with those cells and CMP at 0 in a short deck
(flow/routed_check.sp, about 20 CPU-minutes; code 1023).

## Layout of the project

    cells/<cell>/<cell>.sch, .sym      xschem leaf cells (the only schematics); sizes argued beside each device;
                                       cells/cdac/cdac.sch is written by cells/cdac/cdac_gen.py
    spice/mocshuntsar.spice            the top level, hand-written: mocshuntsar (logic as cells),
                                       mocshuntsar_rtl (the same RTL in d_cosim), mocshuntsar_analog
    rtl/sar_ctrl.sv                    the logic; rtl/sar_ctrl_cosim.sv its d_cosim wrapper;
                                       rtl/synth.tcl (Yosys) and tools/v2spice.py make its cell netlist
    bench/<bench>.sp                   plain ngspice decks; bench/fixture.spice: shunt, clock, supplies
    bench/offset_search.sv             the offset bench's sequencer and input search (a bench part)
    bench/measure/*.tcl                the measurement scripts; tests/measure_test.tcl their tests
    tests/sar_ctrl_tb.sv               the logic's self-checking bench (Verilator); tests/sar_ctrl_reset_tb.sv
                                       its reset test (Icarus); both run by the command bench `logic`
                                       (`make logic-bench`)
    tests/offset_search_tb.sv          the offset searcher's bench (Verilator, `make test-logic`)
    tests/cases/                       the measurement tests' synthetic records, written by
                                       tests/cases/make_cases.tcl
    tests/faults/*.patch               planted faults (deliberate test bugs) for signoff's fault check
    model/                             the real-number model (sar_analog.sv, model_tb.sv) and its bench's
                                       driver (bench.tcl); bench/model_ref.sp and model_dac.sp its block decks
    layout/ptat_core.tcl               the drawn reference core (Magic); layout/marks.py adds the resistor
                                       marks Magic omits; layout/png.py draws doc/img/ptat_core_layout.png
    flow/                              sar_ctrl through the stock OpenROAD flow: config.mk, sar_ctrl.sdc,
                                       run.sh (the bench `flow`), sta.tcl, violations.tcl,
                                       clock_gates.tcl (the gated clock's buffers)
    signoff/mocshuntsar.toml           the configuration; mocshuntsar.limits.toml the locked copy;
                                       pending the open list
    signoff/ptat_core.toml             the drawn core alone (kind analog): DRC, LVS, extraction, bench
                                       bench/ptat_core_alone.sp
    signoff/crossed.toml               six crossed corners, for `signoff sim` outside CI;
                                       results in doc/crossed-corners.md
    doc/failures.md                    design failures met, with cause and fix
    doc/design_review.rst              the review table: every finding with its test or run
    doc/crossed-corners.md             the crossed corners' runs
    doc/datasheet.md                   the datasheet; its table is written by tools/datasheet.py from a run's
                                       spec/values.csv, the locked limits and tools/datasheet_added.csv;
                                       doc/plots/*.tcl draw doc/img/*.png (`make plots`, `make model-sndr`)

Generated files (build/netlists, build/logic, build/layout) are made by the Makefile and not committed.
