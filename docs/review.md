# Review table

Each finding of the plan's design review (the shared design review of mocshuntsar, sections
"Serious" and "Lesser") and of the second review of the plan (issue 4, cases 1-4), with the test or
run that shows it handled and its state. "Run" names a bench of signoff/mocshuntsar.toml; the figures
quoted are from `signoff sim signoff/mocshuntsar.toml BENCH --corner C` on 2026-12-19 unless said.
States: **handled** (the run shows it), **open** (listed in signoff/pending), **later** (its part is
not built yet; listed in signoff/pending).

| Finding | What the project does | Test or run | State |
|---|---|---|---|
| DR-1 dVBE is not PTAT in the kit's model | ptat_core subtracts 11.6% of dVBE through an rppd in the eight-transistor emitter, against a loop resistor of rppd and rhigh in equal halves (changed from the plan's scheme; docs/failures.md, reference 5) | bench `core`: residue against the shunt's law -0.003% / +0.005% (typ), -0.029% / +0.021% (slow), +0.008% / +0.005% (fast) at -40 / 85 C; without the correction -0.96% / +0.89%. Rows `core_residue_m40`, `core_residue_85` bind +-0.2% at every corner | handled at three corners; extracted core later |
| DR-2 buffer offset at 3 sigma, whole OTA | ref_buf pair 1250/4 um, fold sinks large; sigma(Vos) 0.143 mV over 200 samples of a private mismatch deck | row `gain_drift_mismatch` (10 fixed seeds) in the CI's `signoff run`: worst 0.230% against 1.5% | handled |
| DR-3 noise at the fast corner | bench `noise` prints C_side, Cp, alpha and each part, at 85 C at each corner | `noise` at 85 C: 85.9 / 99.6 / 118.1 uV (slow / typ / fast); at typ kT/C 64 uV, preamp 27 uV and latch 268 uV at their own inputs; alpha 0.50-0.55 because the preamp's input adds about 4.2 pF to each top plate | open: the row misses (signoff/pending) |
| DR-4 the benches' cost | offset searched inside one transient per temperature (bench/offset_search.sv in d_cosim); typ stops after its first code; xtrtol=7 and a 20 ns print step | .ci/run prints each simulation's minutes and the total: drift 16-19, offset 22-24, typ 14, wake 6-7 minutes a run; 84 minutes in all on 8 cores | open: over the plan's 60 minutes (signoff/pending, ci-time) |
| DR-5 single-code readings | `drift` reads every conversion below one LSB (trial code less the top-plate residue over alpha, alpha from the same conversion's MSB trial) and prints the code-only drift beside it | `drift`: gain_drift_pct and gain_drift_codes_pct; tests/measure_test.tcl | handled for the transistors; the model's half comes with the model (later) |
| DR-6 a dead circuit or an aborted run would pass | every bench prints the state its figure rests on; own rows bind them (VREF, loop current, +-4 A codes, time reached, search done); wake compares its settled code with the ideal code | fault `dead_startup` (tests/faults/dead_startup.patch) must fail row `core_loop` at every corner: the CI's `signoff run` fault check passed (1 of 1) | handled |
| DR-7 first conversion before the reference settles | WAKE_CYCLES = 8, a parameter of sar_ctrl | `wake`: the first DRDY's code is the settled one at every corner, 21.5 us after release (slow, typ, fast) | handled |
| DR-8 the start-up fights the PD clamp | PD forces the start-up off and resets its latch | `pd` prints each supply branch (ptat_bias 8 pA at typ, 27 C); `collector` prints startup_ua (3e-8 uA running, typ) and pd_ua | handled |
| DR-9 the preamp's output common mode is PTAT | PMOS-input StrongARM on VDDD; preamp output CM 0.40 V at 27 C | `latch`: 9.3 ns for 10 uV at slow (-40 C, 1.08 V), row `latch_decision`; `preamp`: vsd_min_v 0.296 V at fast, input CM 0.3 V, row `preamp_vsd` | handled |
| DR-10 C_dec with a slow buffer | C_dec 4 pF (top level), ref_buf gm 135 uS | `refbuf`: kick_err_uv -1.2 / -1.4 / -1.2 uV (typ / slow / fast), row `refbuf_kick`; `typ`: VREF moves 2.1 uV at most between the ten decisions of a conversion (ref_err_decision_uv) | handled |
| DR-11 .noise of a StrongARM | the `noise` bench linearises the latch's input stage with the cross-coupled pair opened (its header says how) | `noise` prints latch_uv and t_int_ns | handled (an estimate, as the specification says) |
| DR-12 supply order | ls_up reads PD = 1 with VDDD at 0 | `collector` part B: VDDA ramps with VDDD at 0, pd_hv_b_v = 3.6 V | handled for power-up; VDDD dropping while PD = 0 is open (signoff/pending) |
| DR-13 PD release and the first code | two-flop synchroniser, illegal counts to tracking, no DRDY before the first real code | `make test-logic` (tests/sar_ctrl_tb.sv): 14 checks | handled |
| DR-14 top-plate CM step and P/N asymmetry | P and N halves of cdac device for device the same | `offset` at CM 0 and 0.2 V: shift 0-20 uV at the corners; 80-420 uV over the 10 samples | open: one sample over 400 uV (signoff/pending) |
| DR-15 break-before-make at the sampling edge | cdac gates its reference switches with SMP_B and a 5 ns delay | `cdac`: bbm_ns 4.95 (typ), row `cdac_bbm` | handled |
| DR-16 mirror ratio in weak inversion | bias mirrors at Vov 0.45 V (typ), 0.31 V (ss, -40 C) | ptat_bias's notes; `core` residue at three corners | handled |
| DR-17 reference levels and buffer range | buffer range 0.45-0.95 V | `refbuf`: out_err_045_uv 13.9, out_err_095_uv 7.0 (typ); `core`: VP at -40 C 0.797 V, VN at 85 C 0.605 V | handled |
| DR-18 SNDR tone | the stretch row uses a -1 dBFS tone | the model (later) | later |
| Second review 1: the sub-LSB reading hides wrong decisions | own rows `drift_codes` (code-only gain drift <= 1.5%) and `drift_decisions` (spread of reading - code over -4, 0, +4 A <= 1.5 LSB) | `drift`; tests/measure_test.tcl ("a wrong decision hidden by the reading shows") | handled |
| Second review 2: no block owns the SMP_T-before-SMP_B order | sar_ctrl drops SMP_T on the rising edge of cycle 0 and SMP_B half a clock later; cdac connects a reference only after its input switch opened | tests/sar_ctrl_tb.sv ("SMP_B falls half a clock after SMP_T", "LATCH never rises while sampling"); `cdac` bbm_ns; row `cdac_bbm` | handled; the routed macro's delays come with the flow (later) |
| Second review 3: the input common mode is not varied | `offset` searches at CM 0 and 0.2 V at each temperature and reports the worst shift from either 27 C reading | `offset`; tests/measure_test.tcl ("worst shift 140 uV (zeroed at 27 C, 0.2 V; used at 85 C, 0 V)") | handled in offset; drift at both CM ends is open (signoff/pending, drift-cm) |
| Second review 4: power-up with PD low gives false DRDYs | the pin table says PD must be 1 until both supplies are in range and whenever either drops out (README, spice/mocshuntsar.spice); wake.tcl refuses a DRDY before the release | tests/measure_test.tcl ("a DRDY before the release fails"); the power-up sequences in both supply orders are not in the wake bench yet | open (signoff/pending) |
