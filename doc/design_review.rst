Design review
=============

mocshuntsar's plan and circuit went through six reviews: the review of the plan (DR-1 to DR-18), a
second review of the plan (four cases), the review of the first whole circuit (FR-1 to FR-11), the
review of the circuit over corners (CR-1 to CR-12), the review of the whole specification built (WR-1
to WR-7) and the review of the plan beyond the specification (PR-1 to PR-10). Each finding is listed here with the case that
failed, its severity, the fix or the reason for none, and the test or run that covers it. A bench name
is a bench of ``signoff/mocshuntsar.toml``, run by ``signoff sim signoff/mocshuntsar.toml BENCH --corner
C`` and by the whole ``signoff run`` of ``.ci/run``. The figures themselves stand once, in the README's
results tables, each with the run that made it.

A finding is *handled* when its test or run shows the fix, *stated* when the effect stays and is given in
the documents, and *open* when it stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - DR-1
     - dVBE is not PTAT in the kit's model (nf 1.018, tnf 1.5e-4/K): about +0.86% / -0.77% of gain
       drift at -40 / 85 C against a 0.25% budget.
     - Serious
     - ptat_core carries a TC correction: RA (rhigh, +5% of dVBE) in Q1's emitter and RC (rppd, -8%)
       in the eight's emitter, against a loop resistor of rppd and rhigh in equal halves.
     - Bench ``core`` on the extracted core, rows ``core_residue_m40`` and ``core_residue_85``
       (+-0.2% at every corner); six crossed corners (doc/crossed-corners.md).
     - handled
   * - DR-2
     - Buffer offset budgeted at 1.6 sigma and for the input pair only: 0.8% of drift at 3 sigma.
     - Serious
     - ref_buf pair 1250/4 um with large fold sinks, sigma(Vos) 0.14 mV for the whole OTA.
     - Row ``gain_drift_mismatch`` on the ten fixed-seed samples.
     - handled
   * - DR-3
     - Noise estimate optimistic at the fast corner (bcs capacitance, the top plate's parasitic).
     - Serious
     - The estimate is kT/(C+Cp) over alpha with the comparator's parts, at each corner.
     - Bench ``noise`` prints C_side, Cp, alpha and each part; row ``noise``.
     - handled
   * - DR-4
     - The offset bisection by separate transients costs about 29 minutes a run.
     - Serious
     - The offset input is searched inside one transient per temperature by a bench-side searcher
       (bench/offset_search.sv in d_cosim).
     - ``.ci/run`` prints each simulation's minutes and the CPU-minutes of the whole run.
     - handled; the whole run's cost is CR-5
   * - DR-5
     - Single-code readings make ``model_agreement`` a coin toss (four codes of quantisation against
       0.3 pp).
     - Serious
     - ``drift`` reads each conversion below one LSB (the trial code less the top-plate residue over
       alpha_diff) and prints the code-only drift beside it.
     - Bench ``drift``; tests/measure_test.tcl. Bench ``model`` reads its conversions the same way
       (the last trial code less the top-plate difference over alpha VREF / 512), noise off.
     - handled
   * - DR-6
     - A dead reference or an aborted run would pass every row.
     - Serious
     - Every bench prints the state its figure rests on, and own rows bind it (VREF, loop current,
       +-4 A codes, the time reached, the search done, both wake orders).
     - Fault ``dead_startup`` must fail ``bias_startup`` at every corner (the fault check of the CI run).
     - handled
   * - DR-7
     - With WAKE_CYCLES = 4 and a slow 20 pF buffer the first MSB decision saw an unsettled
       reference at slow.
     - Serious
     - C_dec 4 pF, buffer gm 135 uS; WAKE_CYCLES a parameter of sar_ctrl, now 5 from the slowest
       settling seen (3.7 us at slow): the first trial comes 7.5 us after release.
     - Bench ``wake``: the first code in both supply orders, VREF's settling time and its error at
       the first MSB decision; row ``wake``.
     - handled
   * - DR-8
     - In PD the start-up fights the PD clamp and draws current.
     - Serious
     - PD forces the start-up off and resets its latch.
     - Bench ``pd`` at fast with its branch currents; row ``pd_current``.
     - handled
   * - DR-9
     - The preamp's output common mode is PTAT and leaves an lv NMOS latch sub-threshold at -40 C.
     - Serious
     - PMOS-input StrongARM on VDDD at the storage level VB (a PTAT 1 uA in rppd).
     - Bench ``latch`` at slow (row ``latch_decision``); ``preamp`` (row ``preamp_vsd``).
     - handled
   * - DR-10
     - C_dec = 20 pF with a slow buffer leaves 0.4-0.9 mV of a kick at the next decision.
     - Serious
     - C_dec 4 pF, gm 135 uS.
     - Bench ``refbuf`` (row ``refbuf_kick``); ``typ`` prints VREF's error at the ten decisions.
     - handled
   * - DR-11
     - ``.noise`` of a StrongARM has no operating point.
     - Serious
     - The ``noise`` bench linearises the latch's input stage with the cross-coupled pair opened.
     - Bench ``noise`` (latch part and integration time).
     - handled (an estimate, as the specification says)
   * - DR-12
     - VDDA up with VDDD at 0: PD can't be read.
     - Lesser
     - ls_up reads PD = 1 without VDDD, and trips to power-down when VDDD goes while converting.
     - Bench ``collector`` parts B and C (rows ``vddd_drop_pd``, ``vddd_drop_loop``); the current in
       that state is CR-1.
     - handled
   * - DR-13
     - An asynchronous PD release can split the counter; DRDY could publish the reset register.
     - Lesser
     - Two-flop synchroniser, illegal counts to tracking, no DRDY before the first real code.
     - Bench ``logic`` (rows ``logic_bench``, ``logic_reset``).
     - handled
   * - DR-14
     - The top plates' common-mode step turns P/N asymmetry into an offset that follows VREF.
     - Lesser
     - P and N halves of cdac device for device the same; the preamp's pair sized against the kit's
       length mismatch (doc/failures.md, "Reference core, benches and the whole macro", entry 11).
     - Bench ``offset`` at both common modes; rows ``offset_after_trim`` and its mismatch row.
     - handled
   * - DR-15
     - SMP_B falling with the trial bits shorts the inputs to the references for an instant.
     - Lesser
     - cdac gates its reference switches with SMP_T, SMP_B and a 5 ns delay of SMP_B.
     - Bench ``cdac``, row ``cdac_bbm``.
     - handled
   * - DR-16
     - Mirror ratio error in weak inversion is temperature dependent.
     - Lesser
     - Bias mirrors at Vov 0.31-0.45 V.
     - The residue rows of ``core``.
     - handled
   * - DR-17
     - The buffer's output range must reach 0.45-0.95 V.
     - Lesser
     - Buffer range 0.45-0.95 V.
     - Bench ``refbuf`` (out_err_045_uv, out_err_095_uv); ``core`` prints VP and VN.
     - handled
   * - DR-18
     - A +-4 A tone reaches only about 53 dB of SNDR.
     - Lesser
     - The stretch row uses a -1 dBFS coherent tone of 8192 conversions.
     - Bench ``model``, row ``sndr`` (stretch).
     - handled

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - Case 1
     - The sub-LSB reading hides a wrong decision.
     - Serious
     - Own row ``drift_codes`` (code-only gain drift) and the locked ``conversion_corners`` (spread of
       reading less code over the five conversions).
     - Bench ``drift``; tests/measure_test.tcl ("a wrong decision hidden by the reading shows").
     - handled
   * - Case 2
     - No block owns the order of SMP_T before SMP_B.
     - Serious
     - sar_ctrl drops SMP_T on the rising edge of cycle 0 and SMP_B half a clock later; cdac connects a
       reference only after its input switch opened.
     - tests/sar_ctrl_tb.sv; bench ``cdac`` (row ``cdac_bbm``); bench ``flow``, own row
       ``flow_smp_order``: routed, SMP_B falls 499.8 ns after SMP_T at worst (slow Liberty, 5% derate).
     - handled
   * - Case 3
     - The input common mode is not varied.
     - Serious
     - ``offset`` searches at CM 0 and 0.2 V at each temperature; ``drift`` converts +-4 A at both.
     - Benches ``offset`` and ``drift``; tests/measure_test.tcl.
     - handled
   * - Case 4
     - Power-up with PD low gives false DRDYs.
     - Serious
     - PD must be 1 until both supplies are in range (the README's pin table); ``wake`` powers up in
       both supply orders with PD held at 1 and refuses any DRDY before the release.
     - Bench ``wake``, row ``wake_orders``.
     - handled

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - FR-1
     - The offset shift was taken in volts: a constant 1.23 mV offset leaves 356 uV at -40 C in
       codes, which the bench read as almost none.
     - Serious
     - ``offset.sp`` records VREF at each temperature, ``offset.tcl`` takes the shift in codes and
       prints the shift in volts beside it, unjudged.
     - tests/measure_test.tcl (constant and VREF-proportional offsets); bench ``offset``.
     - handled
   * - FR-2
     - Noise 118 uV at fast against 70 uV: alpha_diff 0.52 from the preamp's 1200/1 um pair.
     - Serious
     - The preamp stores its offset on series capacitors with a 200/0.75 um pair (alpha_diff above
       0.94), the latch integrates, the unit capacitor is 6.82 fF. Budget table in the README.
     - Bench ``noise``, row ``noise``.
     - handled
   * - FR-3
     - The drift reading used the common-mode alpha.
     - Serious
     - alpha_diff from the MSB and bit-8 trials of the same conversion; alpha_cm printed beside it.
     - Bench ``drift``.
     - handled
   * - FR-4
     - VREF = 48.9 mV clips +4 A at -2.85 sigma of the npn13G2 mismatch.
     - Serious
     - VREF back to 53.7 mV; own rows ``drift_code_p4`` and ``headroom_p4_mismatch``.
     - Bench ``drift`` at the corners and on the ten samples.
     - handled
   * - FR-5
     - CI took 84 of its 120 minutes before the model.
     - Serious
     - Fewer cdac drivers, a shorter offset search; the whole run's cost is now CR-5.
     - ``.ci/run``'s minutes.
     - handled under CR-5
   * - FR-6
     - Wake read only the counter.
     - Lesser
     - ``wake`` prints the reference's error at the first MSB decision and its settling time;
       sar_ctrl refuses a WAKE_CYCLES that its counter cannot hold.
     - Bench ``wake``; ``make test-logic``.
     - handled
   * - FR-7
     - The floating top plates drift under the cap_cmim model, about 75 uV by the last decision.
     - Lesser
     - None in the design: the kit's 55 mOhm series R1 loses charge on a floating node at each time
       point in ngspice (2 uV/us; none with R1 removed). Its share of the offset rows is the MSB
       decision's, a few uV.
     - doc/failures.md, cdac entry 7.
     - stated
   * - FR-8
     - The top plates dip to -0.38 V when SMP_B rises.
     - Lesser
     - The references open with SMP_T too, so the bottoms float while the tops reset.
     - Bench ``cdac``, row ``cdac_vtop_min``.
     - handled
   * - FR-9
     - The reference buffers' noise is outside the estimate.
     - Lesser
     - Printed beside the estimate, which the specification defines without it. Since WR-2 it is
       the reference chain's own .noise, and the noise at +4 A with it is an own row.
     - Bench ``noise`` (ref_uv, noise_p4_uv), row ``noise_full_current``.
     - open (see WR-2)
   * - FR-10
     - kT/C was read with the top plates at 0.5 V only.
     - Lesser
     - Read at 0 V and at 0.5 V, the larger judged.
     - Bench ``noise``.
     - handled
   * - FR-11
     - LATCH = latch_en & ~clk is a gated clock.
     - Lesser
     - The routed flow's timing must show it.
     - Bench ``flow``, own row ``flow_latch_gate``: routed, latch_en moves 0.19 ns after CLK's rise
       reaches the LATCH gate at worst (fast Liberty, 5% derate).
     - handled

Review of the circuit over corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - CR-1
     - Without VDDD the preamp's AZ level shifter floats and draws 25 uA from VDDA.
     - Serious
     - PD_HV into the preamp: MLP holds the level shifter's AZX at VSS in power-down. Every other
       VDDA-domain node was checked with VDDD at 0 (typ, -40 C, 1.1 ms after the ramp): the nodes
       that still float drive no gate.
     - Bench ``pd_vddd``: VDDA ramped with VDDD at 0, each VDDA branch at -40, 27 and 85 C at every
       corner, own rows ``pd_vddd0`` (at most 2 uA) and ``pd_vddd0_reached``. The drop while converting: bench
       ``collector`` part C shows PD_HV tripping (rows ``vddd_drop_pd``, ``vddd_drop_loop``); its
       current in the whole macro is not a row yet.
     - handled for the ramp; open for the drop (pending ``pd-vddd-drop``)
   * - CR-2
     - ``refbuf`` read its phase margin from a copy of the OTA that bootstraps the pair's gate
       capacitance; by hand the margin is near 60 deg.
     - Serious
     - ref_buf has its feedback input as a port, FB, tied to OUT at the top level. The ``refbuf``
       bench breaks the loop at FB by double injection (Tian) with the DC feedback intact, on C_dec
       alone and with the cdac at code 512. The margin is above 60 deg without a change of the
       compensation; the input pair's gate on OUT puts the unity-gain frequency near 2.2 MHz.
     - Bench ``refbuf`` (row ``refbuf_stability``, the worse of the two loads; ``refbuf_kick`` kept);
       six crossed corners (doc/crossed-corners.md).
     - handled
   * - CR-3
     - The lock lacked the rows that the specification's check names.
     - Serious
     - Rows ``conversion_typ``, ``conversion_corners``, ``refbuf_stability``, ``bias_startup``,
       ``logic_bench``, ``logic_reset``, ``flow_violations`` and ``flow_slack`` in the lock; the own
       rows that repeated them dropped.
     - ``signoff lock`` in every run; each row met or in ``signoff/pending``.
     - handled
   * - CR-4
     - DOUT has no reset, so a four-state simulator shows it unknown after reset.
     - Serious
     - DOUT is cleared in reset (DRDY still marks the first real code), and an Icarus reset test
       (tests/sar_ctrl_reset_tb.sv) counts every output bit seen as x or z after reset, through the
       first conversion and after PD in the middle of a conversion.
     - Bench ``logic`` (rows ``logic_bench``, ``logic_reset``); the planted slip ``dout_lsb_polarity``
       must fail ``logic_bench``.
     - handled
   * - CR-5
     - The whole run costs about 360 CPU-minutes, which a 2-core machine cannot finish in 120
       minutes.
     - Serious
     - Each cdac bit is one cap_cmim of its units' area and perimeter (a quarter off each time point),
       WAKE_CYCLES 5 instead of 8, shorter start-ups in drift and offset; the model's transistor run
       is the drift deck cut to two conversions a temperature. The whole run, the model included,
       still costs about 510 CPU-minutes (82 minutes on 8 cores); the levers measured and the analysis
       are in ``signoff/pending``, ``ci-time``.
     - ``.ci/run`` prints each simulation's minutes and the CPU-minutes of the whole run.
     - open (pending ``ci-time``)
   * - CR-6
     - Wake was read at a favourable clock phase (release 0.5 us before a rising edge).
     - Lesser
     - ``wake`` releases PD 10 ns after a rising CLK edge, the slowest phase.
     - Bench ``wake``, row ``wake``.
     - handled
   * - CR-7
     - The offset figures at the corners are the search's bracket.
     - Lesser
     - Stated as bounds in the README: offset_uv is half the 20 uV bracket, offset_shift_uv the
       bracket carried through the shift's formula.
     - Bench ``offset``, row ``offset_resolution``.
     - stated
   * - CR-8
     - The shunt heats itself and the reference does not: 1 C of difference is 0.335% of gain.
     - Lesser
     - The datasheet's placement rule and sensitivity, and a shunt-to-core temperature difference in
       the model.
     - doc/datasheet.md (placement of the shunt and the reference core); bench ``model`` prints
       ``shunt_dt_pct_per_c``, the gain error for the shunt 1 C warmer than the core.
     - handled
   * - CR-9
     - The review table was not where and how the specification keeps it.
     - Lesser
     - This file; the rest of docs/ moved to doc/.
     - This file.
     - handled
   * - CR-10
     - Files opened with summaries; test inputs were written inside the test script.
     - Lesser
     - Files open with a title; sar_ctrl's timing table is in the README; the measurement tests'
       synthetic records are in tests/cases/ with their generator.
     - tests/measure_test.tcl reads tests/cases/.
     - handled
   * - CR-11
     - Power at fast is not stated (about 480 uW at 3.6 V and 85 C).
     - Lesser
     - The row is judged at typical, as specified; the datasheet states the figures at slow and fast
       beside it (634 uW at fast: VDDA 174 uA at 3.6 V and 85 C).
     - ``signoff sim signoff/mocshuntsar.toml typ --corner slow,fast`` (2026-12-21), in
       doc/datasheet.md through tools/datasheet_added.csv.
     - handled
   * - CR-12
     - Project files named issues, a lead and a brief.
     - Lesser
     - They name the part, the specification or the review finding.
     - ``grep`` of the tree.
     - handled

Review of the whole specification built
---------------------------------------

This review read the macro as a user wires it up and found three benches that measured a kinder
circuit: power-down with the clock stopped, the reference's noise at zero input only, and the buffers
fed from an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - WR-1
     - With CLK running through the fixture's 1 kOhm and 1 pF, power-down draws 3.14 uA at fast,
       85 C, against 2 uA: nothing gates the clock in reset. Stopped, the 215 routed cells leave 11% of
       margin.
     - Serious
     - sar_ctrl gates the clock to every flop but the synchroniser's while reset is held (the kit's
       sg13g2_lgcp_1). The flow builds no clock tree and buffers no port (166 routed cells), and the
       top level's second clock buffer is a buf_1. The 30% margin aimed at (1.4 uA) is not reached
       with the clock running: gating CLK at the pin is the next step.
     - Bench ``pd``: the worst of CLK stopped high, stopped low and running, into ``pd_current``,
       with own rows for each state, the clock's swing and DOUT and DRDY held low; ``logic``,
       ``flow``.
     - handled
   * - WR-2
     - The noise bench typed the buffers' part (64.8 uV at 85 C) and read the converter at zero
       input. The reference chain's .noise gives about 68 uV on VREF after the preamp's pole, which
       enters at +4 A scaled by 0.75: 72-76 uV against 70.
     - Serious
     - The noise bench now runs .noise of the chain as placed (ls_up, ptat_bias, the drawn core, both
       buffers on C_dec, the DAC at the +4 A code, the preamp's pole) and prints the noise at +4 A.
       The buffers' noise is not lowered yet: degenerated fold sinks and a wider tail bias unit each
       raised it, and C_dec of 8 pF, which lowered VREF's noise by 18% in a design deck of the chain, raised the reference's error at
       the decisions from 5 to 25 uV at the same gm (doc/failures.md).
     - Bench ``noise``, own row ``noise_full_current`` (at most 70 uV at +4 A, 85 C, every corner);
       the datasheet's noise against current (doc/plots/noise_current.tcl).
     - open
   * - WR-3
     - The buffers' phase margin was read with an ideal source at IN: 66.9 deg against 61.5 deg with
       the core (typ).
     - Serious
     - The refbuf bench drives IN from the core and IBIAS from ptat_bias, as at the top level, in
       every case it reads. At fast the margin is then 59.0 deg, below the locked row's 60 deg, and the
       kick at slow leaves 8.2 uV against 5 uV. ptat_bias gives the buffer 30% more current at fast
       than the ideal bias did. Not repaired yet, because the buffers and C_dec change with WR-2.
     - Bench ``refbuf`` (command, bench/refbuf.tcl), rows ``refbuf_stability``, ``refbuf_kick``,
       ``refbuf_loop``, ``refbuf_op_start``.
     - open
   * - WR-4
     - The model took three typed figures (the reference's noise, the preamp's bias, the latch's VB)
       and no capacitor mismatch.
     - Lesser
     - The noise bench takes the preamp's bias and VB from the chain's operating point and gives the
       model the chain's reference noise. The bench ``model_mismatch`` runs the model's ramp at each of
       the 10 mismatch samples with each bit's capacitance from the DAC's block deck at that sample.
     - Benches ``model``, ``model_mismatch``; own rows ``model_mismatch_inl`` and
       ``model_mismatch_missing``.
     - handled
   * - WR-5
     - A breakpoint in the offset bench steps round the self-heating stall, the VDDD-drop row waits
       for it, and the reference's move between decisions (4.98 uV against 5) was bound by no row.
     - Lesser
     - The move is bound by an own row. Options were tried on two deterministic reproducers: gmin,
       itl4, abstol, maxord and rshunt did not clear the stall, chgtol 1e-15 did, at 1.9 times the
       offset bench's time, which CI's minutes do not allow. The breakpoint stays.
     - Own row ``typ_ref_move``; doc/failures.md, "The self-heating stall, tried again".
     - open
   * - WR-6
     - ``make model-sndr`` stopped on a fresh machine, which has no gnuplot, before it printed a figure.
     - Lesser
     - It prints SNDR, SFDR, ENOB, INL, DNL and missing codes first, then installs Debian's gnuplot-nox
       where it is missing (``make gnuplot``, also before ``make plots``), then draws.
     - ``make model-sndr`` on a fresh clone of 2e3d58e with an empty HOME on this machine before
       gnuplot was installed (README).
     - handled
   * - WR-7
     - The buffers' start-up stalls near 0.46 V for about 1 us, then overshoots; the kicks settle in
       about 300 ns.
     - Lesser
     - None needed for the rows. To be looked at when the buffers and C_dec change (WR-2).
     - Benches ``typ`` (row ``typ_ref_move``) and ``wake``.
     - stated

Review of the plan beyond the specification
-------------------------------------------

This review read the plan for input chopping and the drawn DAC, with arithmetic on figures already
measured. Nothing of it is built yet, so every finding is open and stands in ``signoff/pending``
(``chop`` and ``cdac-layout``) until the part it guards lands. The fixes below are the plan's
conventions and budgets from now on.

.. list-table::
   :header-rows: 1
   :widths: 8 28 7 30 22 5

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - PR-1
     - The converter rounds down, so with a bitwise-inverted swapped phase the pair sum sits at 1023
       at zero current; read against 1024 that is 52 uV (5.2 mA), 2.6 times the residual row, which
       the thresholds' residual cannot see. Inverting as 1024 - raw wraps raw 0.
     - Serious
     - Bitwise inversion; the pin table states that S = A + ~B reads 1023 at zero current.
     - To come with chopping: logic cases at raw 0, 1, 511, 512, 1022 and 1023 in both phases; the
       model's mean pair sum at 0 A less 1023 beside the residual.
     - open
   * - PR-2
     - Two more searches to 2 uV from +-5.1 mV cost about 910 CPU-minutes; a two-clock step leaves
       7-17% of the previous difference in the preamp's storage.
     - Serious
     - Three clocks a step; both chopped searches seeded from the CHOP = 0 threshold of the same run,
       six decisions each, interleaved (about +210 CPU-minutes); CI within 105 minutes on 8 cores.
     - To come with chopping: a null run and a half-step repeat print the bench's floor.
     - open
   * - PR-3
     - The reference-noise repair at C_dec = 12 pF leaves 69.3 uV at +4 A against 70, which the drawn
       DAC's parasitic uses.
     - Serious
     - Aim at 65 uV at +4 A, fast; the DAC layout's budget +0.2 pF a side, alpha_diff >= 0.92, as an own
       row.
     - The noise bench's row at +4 A (see WR-2); the alpha row comes with the drawn DAC.
     - open
   * - PR-4
     - Magic's flat extraction of the DAC gives some 2 x 1024 capacitors with series resistors, which
       undoes the lumping's time saving and brings back the per-unit charge loss; merging with m gives
       each bit one mismatch draw.
     - Serious
     - Sign off on the project's own extracted netlist, each bit one cap_cmim of its units' summed
       area and perimeter plus the extracted wiring, written by a committed script and checked against
       Magic's flat extraction (bit weights, C_side, alpha within 0.1%).
     - To come with the drawn DAC.
     - open
   * - PR-5
     - The previous code's memory changes sign under chopping, so the pair's gain may differ by 0.2%.
     - Lesser
     - Print the chopped +-4 A gain beside the CHOP = 0 gain.
     - To come with chopping.
     - open
   * - PR-6
     - An 11-bit pair sum in the logic costs about 25 flops and 0.3-0.4 uA at fast, 85 C.
     - Lesser
     - Prefer a phase output, or count the sum against ``pd_current``.
     - To come with chopping (bench ``pd``).
     - open
   * - PR-7
     - The first pair after wake differs, because phase A has no previous conversion.
     - Lesser
     - The wake bench prints the first pair at 0 A.
     - To come with chopping.
     - open
   * - PR-8
     - Within the offset of full scale only one phase clips.
     - Lesser
     - A datasheet note.
     - To come with chopping.
     - open
   * - PR-9
     - A CHOP edge between the swap and the inversion inverts an unswapped code (+4 A: 893 becomes 130).
     - Lesser
     - One registered phase bit, sampled before SMP_B rises, drives the swap, the inversion and the
       phase output; PD resets it.
     - To come with chopping: a logic case with CHOP changing at each edge of the cycle.
     - open
   * - PR-10
     - A chopped pair in ``typ`` stretches it from 20 to about 32 us.
     - Lesser
     - Read the chopped pair in ``wake`` instead.
     - To come with chopping.
     - open
