# Design failures met, with cause and fix

Each entry: what failed, its cause, the fix. Newest at the end of each block. The figures name the
bench and corner that showed them (all from `signoff sim signoff/mocshuntsar.toml BENCH --corner C`
on the dates of the entries, unless an entry says a private deck).

## ptat_bias, ptat_core, ls_up (2026-12-19)
1. The core bench's operating point did not converge (gmin and source stepping both failed).
   Cause: the self-biased loop and the start-up latches have no unique operating point.
   Fix: each temperature is a transient from all-zero supplies (`uic`), which also runs the start-up.
2. Start-up deadlock: PC stayed near VDDA, every cascode off. Cause: the cascodes' bias comes from the
   loop, and the injector pulled only PG. Fix: MS1C also pulls PC down.
3. At -40 C the start-up latch powered up in its "running" state with the loop dead (its node U drifted
   high during the VDDA ramp). Fix: CX (X to VDDA) and CU (U to VSS), about 14 fF each, so power-up
   lands in the start state.
4. At fast, the collector bench stopped with 'timestep too small' in a core npn13G2 when VDDD rose
   under VDDA. Cause (a judgement, not proven): the near-off core diodes carry pA in PD at 85 C, below
   the default abstol of 1 pA. Fix: abstol=1e-13 chgtol=1e-16 in that deck.
5. With the plan's TC correction (rhigh in Q1's emitter against an all-rppd loop) the residue against
   the shunt's law was +0.19% / +0.197% at slow and fast, at the +-0.2% budget: rhigh moves +-25% over
   the resistor corners and rppd +-10%, so the correction's size moved with the corner. Fix: the loop
   resistor is rppd and rhigh in equal halves, and an rppd in the eight-transistor emitter subtracts
   about 11.6% of dVBE; a change of the rhigh/rppd ratio then moves the correction's size and slope in
   opposite directions. Residue within +-0.03% at all three corners (core bench). Consequence: VREF
   is 48.9 mV at 27 C, not 54.7 mV, so +-4 A spans about 82% of full scale (see README, changes to
   the plan).
6. On PD release the start-up swings PC and PG by about 3 V in about 20 ns; through the cascodes'
   gate-drain capacitance this kicked VP to -0.68 V and forward-biased the collector-substrate
   junction. Fix: output cascodes L = 1 um, MS1C weak (0.5/20), 0.5 pF on IC_P and IC_N inside
   ptat_bias. VP and VN now stay at or above +8 mV.
7. 8/8 um mirrors (for mismatch) pushed start-up at slow to 1.96 us against a 2 us budget. Fix: 6/6 um,
   1.1 us.

## ref_buf, preamp (2026-12-19)
1. ref_buf first bias: A0 48 dB, offset -1.4 mV. Cause: the tail ratio was set against the wrong bias
   current, and the top mirror ran in triode. Fix: tail 24x the 0.5 uA bias leg; VCP from a
   two-transistor replica stack; top mirror W/L 0.28.
2. ref_buf kick left 88 uV after 450 ns and rang. Cause: a slow top mirror (sized for offset) and a weak
   fold node, both near the 3 MHz unity-gain frequency. Fix: small top mirror (1.4/6), cascodes 16 um
   wide, cascode branch 1.5 uA; the mirror's 0.08 mV share of the offset is the price.
3. ref_buf sigma(Vos) 0.18-0.21 mV with the pair at L = 3.2 um (a private mismatch deck, 100-200
   samples). Cause: the kit's absolute dL/dW mismatch does not shrink with area and comes through
   Id/gm. Fix: pair 1250/4 um, tail 12 uA (gm 135 uS): 0.143 mV over 200 samples.
4. preamp sigma(Vos) 0.94 mV with the pair at L = 0.5 um (private deck). Cause: the same dL term near
   minimum L, where Vth rolls off. Fix: pair 1200/1 um: 0.36 mV.
5. ref_buf took 35-39 us to settle to 10 uV after PD release. Cause: 63 pF of fold-sink gates on the
   IBIAS node, slewed by IBIAS alone; VBP slow too. Fix: IBIAS into a two-diode NMOS stack driving a
   follower that charges the sink gates; OUT pulled to VSS in PD. Wake 3.4-7.3 us. The IBIAS pin now
   sits at 1.5-1.8 V (ptat_bias's outputs have the compliance).
6. preamp .noise aborted with 'no data saved for Noise analysis'. Cause: with .save cards ngspice takes
   noise vectors only from a `save` command. Fix: `save ... onoise_spectrum onoise_total inoise_total`.
7. The buffer's loop gain read from a copy of the OTA in the bench is wrong above about 1 MHz (the
   pair's gate capacitance couples OUT to IN). Fix: the deck says so, and prints kick_ring_uv, the
   largest dip after a kick, as the direct stability check.
8. `alter` of a source to a parameter fails in a control block. Fix: `.csparam`.

## cdac, latch (2026-12-19)
1. The latch decided +-10 uV with the wrong sign (30 uV was right). Cause: the NAND SR latch loads its
   set and reset inputs differently in each held state; through a single inverter this kicked back into
   the regenerating nodes, an anti-hysteresis of roughly 10-30 uV. Fix: a three-inverter chain, first
   stage minimum size; 1 uV and 3 uV now decide right (latch bench, ok_sign).
2. Latch offset over budget: sigma about 2.7 mV at the latch (0.23 mV through the preamp) with pair
   8/0.5 um and cross pairs 2/0.2 and 1/0.2 um (a private mismatch deck, 8 seeds). Cause: the NMOS
   cross-coupled pair (a 4/1 um lv NMOS pair measured 4.8 mV sigma, against 2.8 mV from 3.9 mV.um).
   Fix: pair 32/0.5, PMOS cross pair 16/0.5, NMOS cross pair 8/2 um: about 1.4 mV (0.12 mV referred).
   The price: 9.3 ns to decide 10 uV at slow instead of 1.6 ns.
3. The block benches' `.meas ... param=` lines failed under signoff ('insertnumber: fails'). Fix:
   compute with `let` in the control block.
4. The cdac bench stopped with 'timestep too small' at the SMP_B edge with reltol 1e-6 and chgtol
   1e-18. Fix: reltol 1e-5, vntol 1e-7, abstol 1e-14 in that deck (microvolt figures need them).
5. The first non-overlap delay (L = 0.5 um stages) left 0.22 ns between reference-off and input-on.
   Fix: L = 2 um stages, about 5 ns at every corner; bbm_ns is measured on the MSB's own gate pair.
6. Open, not a design failure: with the kit's cap_cmim mismatch model (tt_mismatch), a node coupled
   only through cap_cmim drifts by itself in ngspice, about 12 uV/us on a 200-unit test node and about
   7.5 uV/us differential on the top plates in one cdac seed (1.5 uV/us without mismatch); a plain C
   with the same model card and a fixed scale does not drift; the top switch carries 0.1 pA. The
   model's `scale` parameter is the suspect (a private deck; not traced further). It acts on the
   sub-LSB readings and the offset search of the mismatch rows.
7. (2026-12-20) FR-7 traced: the element is the 55 mOhm series resistor R1 inside the kit's cap_cmim
   subcircuit (libs.tech/ngspice/models, capacitors_mod.lib and capacitors_mod_mismatch.lib: `R1 PLUS 1
   r=55m`, then C1 from node 1 to MINUS), not the mismatch `scale`. Private decks (build/fr7, not
   committed): a node held only by 100 + 100 units drifts 2.0 uV/us with cap_typ and 3.5 uV/us with
   cap_typ_mismatch; the same units without R1 (mismatch kept) drift 0; R1 at 5.5 Ohm 0.01 uV/us, at
   550 Ohm 0; more time points drift more (1 ns steps 6.1 uV/us), trap less than gear (0.5 uV/us);
   reltol does not change it. So it is ngspice's charge loss at each time point on a floating node
   tied through an 18 S conductance to a few-fF capacitor (tau 4e-16 s), not a physical current. In the
   cdac with the top plates floating 40 us at 360 points/us (the whole macro's density): with R1,
   seed 2 +117 uV differential and -368 uV common mode; the same draw without R1 -0.0001 uV and
   -0.8 uV. With the floating node on MINUS (no R1 between it and C1) the small deck drifts 0. Not
   mended in the design: the top plates stay on the MIM top plate (PLUS), which carries less parasitic
   than the Metal5 bottom plate; the size is stated in the report and in review FR-7.
8. (2026-12-20) FR-8: the 1.5x DAC with the old IN_EN pull-up (2/0.13 um) dips the top plates to
   -0.547 V at fast when SMP_B rises (cdac bench with that one device changed, a private run; no preamp
   load). Cause: the bottoms fall 0.67 V through the input switches much faster than the top switches
   can hold 7 pF, so the top plates follow the bottoms by C_side / (C_side + Cp). Fix: IN_EN's pull-up is a 0.15/4 um PMOS (rise 16-19 ns
   20-80 %, its fall stays fast), the top switches 6/0.45 um: vtop_min_v -0.21 to -0.22 V at the three
   corners with no preamp load (cdac bench), the bottoms still track the input to 0.1 uV in 0.5 us.

## System benches and logic (2026-12-19)
1. ngspice refused the d_cosim instance: 'Arrays of arrays not allowed'. Cause: bus nets named
   BP[9] in an XSPICE node list. Fix: the top level names its bus nets BP9..BP0 (the leaves keep their
   bus ports).
2. A bench's code came out as a file named 'h)'. Cause: `>` and `<` in a control block are output and
   input redirection. Fix: `gt`, `lt`, `le` in control expressions.
3. `ngspice vlnggen` wrote a library named '.so'. Cause: it takes its output name from the first
   argument ending in '.v'. Fix: the Makefile copies the wrapper to a .v file in the build folder.
4. The d_cosim wrapper's outputs came out in the wrong order. Cause: the first node listed in a d_cosim
   instance is the highest bit of each vector. Fix: the wrapper's comment and the top level list
   [drdy dout9..0 bn9..0 bp9..0 latch smp_b smp_t] (seen in a run).
5. The whole-macro benches failed their operating point ('temperature limiting function received
   NaN', then gmin and source stepping failed) once the final reference cells were in. Cause: with PD
   = 1 every npn13G2 carries no current, where its self-heating node is ill-conditioned; and the loop
   has no unique operating point anyway. Fix: every system bench starts from zero (`uic`) with the
   supplies ramped in 1 us and PD = 1 through the ramp (the pin table's power-up rule).
6. A conversion of the whole macro ran at about 8 us of simulated time a minute. Cause: model
   evaluation (PSP and VBIC) is 80% of the time, and ngspice lowers trtol from 7 to 1 when XSPICE
   devices are present, which adds time points; and the print step (5 ns) capped the internal step.
   Fix: `xtrtol=7` in the configuration's options (about 30% fewer time points in a timed 8 us run)
   and a 20 ns print step in drift, offset and wake (1.7 times faster in a timed 12 us run; the
   truncation-error control still sets the step at every edge).
7. The RTL's DRDY read high while the logic was in reset, and DOUT's bit 9 was stuck. Cause: ngspice's
   d_cosim shim for Verilator reads each output bit with a 32-bit shift, and the first wrapper's
   output vector had 34 bits. Fix: BN (= ~BP) is made in the top level with XSPICE inverters, and the
   d_cosim vector has 24 bits (its order checked in a run: the first node listed is bit 23).
8. The drift and offset benches ran their first temperature only: after it, DRDY never came. Cause:
   the d_cosim instance keeps its state (and its time) across analyses in one ngspice session. Fix:
   `reset` after each temperature, which makes a new instance (checked with a three-run deck).
9. The code read all ones at the start of a run. Cause: the benches took VDDD's first sample (0 V, the
   ramp's start) as the logic level. Fix: the settled VDDD (last sample); DRDY read at 75% of it, since
   an undefined XSPICE output sits at 50%.
10. typ (logic as cells) did not finish in 40 minutes for 37 us. Cause: the kit cells' fast edges and
   a 2 ns print step (ngspice's largest internal step). Fix: the first code is already a settled one
   (the wake bench shows it), so typ stops after it (23 us), with a 10 ns print step.

## ptat_core drawn (2026-12-20)
The first layout from layout/ptat_core.tcl passed the kit's DRC, netgen LVS and extraction unchanged
(`signoff run signoff/ptat_core.toml`); what failed was around it.
1. The core bench at two corners at once: the second run stopped with 'SIGNOFF ERROR: another run is
   using build/signoff/mocshuntsar.sim.core; give another --out'. Cause: one run folder per
   configuration and bench. Fix: corners one after another (about 20 s each), or `--out`.
2. The block rows of signoff/ptat_core.toml were ERROR: 'the deck of bench alone never uses {vdd},
   which this row or its corners set'. Cause: the core has no supply pin (two PTAT current sources feed
   it), and the corners carry vdd. Fix: each row's reason says so.
3. Not a failure, for probes: the extracted netlist keeps Q1's name (XQ1) but numbers the eight
   (X2..X9), so a probe of @q.x...xq5 works only on the schematic (no bench probes them).

## Comparator front end: preamp with offset storage, weak-tail latch (2026-12-20)
Figures from private decks under build/x and build/mm (not committed) unless an entry names a
`signoff sim` run.
1. The noise row missed: 86 / 100 / 118 uV (slow / typ / fast, 85 C). Cause: the 1200/1 um pair added
   4.2 pF to each 4.6 pF top plate (alpha 0.52), and the latch integrated for 0.5 ns (223-313 uV at its
   input). Fix: the preamp's offset is stored on series caps while SMP_T = 1 (so the pair is sized for
   noise and capacitance, not offset: 400/0.5 um, 0.09-0.31 pF a side), and the latch integrates on
   0.73 pF per node behind a weak tail. `signoff sim ... noise --corner fast`: 58.2 uV, alpha 0.93.
2. With the wells at the tail, the pair ran out of Vsd with its inputs at VSS (the storage state):
   0.05 V at fast, 85 C, against a 0.43 V output CM. Fix: wells at VDDA; the body effect lifts Vsg to
   1.2-1.3 V (Vsd >= 0.8 V at input CM 0) and gm/Id rises from 22 to 24. The kit's mismatch model has
   no body-factor term, so a CM-dependent offset from it is not simulated (a judgement: a few percent of
   sigma(Vos) for the 0.5 V CM shift between storage and conversion).
3. A cascode (gate at VSS) to remove the Miller capacitance left 177 uV after a full step at fast: the
   full tail current through one load lifts the output to 0.87 V, above the cascode's source (its Vsg,
   about 0.5 V), and the recovery was slow. Fix: no cascode; cross-coupled 0.11 pF MIM caps from each
   input to the opposite drain cancel Cgd (1 + A).
4. A fast storage (the switch alone) keeps a second full-band sample of the preamp's noise: the
   preamp term grows by sqrt(2). Fix: 250 k (rhigh) in series with each switch, 1.5 us with the 6 pF
   caps. The storage nodes float between storage phases and keep their charge, so the stored difference
   carries over from conversion to conversion and the slow RC only averages it (8 clocks of SMP_T = 1
   after PD release set it first). Stored sample 7.0 uV at fast (bench noise, stored_uv).
5. The stored-sample noise first read 40 uV. Cause: the deck's E source added k (OP - ON) to
   OUTP - OUTN instead of subtracting it. Fix: the controlling nodes swapped; 7-11 uV after.
6. After a full step the storage nodes drifted by mV at fast, 85 C (settle error 158-1289 uV). Cause:
   OUTN swings to about VB - 0.43 V = -0.06 V, where the lv NMOS switch (gate at VSS) conducts
   subthreshold. Fix: hv NMOS switches (VDDD on the gate is enough with 250 k in series).
7. Mended since (section "Reference core, benches and the whole macro", entry 9): what is left of that
   drift comes from the latch held in reset, whose TAIL floats and follows
   the lower input slowly (leakage against subthreshold current), coupling unequally into the two
   storage nodes: 4-5 uV after a full step at fast with 6 pF (2.3 uV with a plain 80 fF load; 1.3 uV
   with 6 pF). Tried and worse: TAIL pulled to VSS in reset (2.8 mV: gate current of the thin-oxide pair
   with 1 V across it), an hv pair (26 uV and 118 ns at slow), the pair's wells at TAIL (1.5 mV), a 20 um
   pair (105 uV). `signoff sim ... preamp --corner fast`: settle_err_uv 4.998 against 5: met, at the
   limit.
8. The weak-tail latch decided 10 uV in 60 ns at slow with its inputs at 0.34 V but 244 ns at 0.50 V
   (VDDD 1.08 V, -40 C: the tail has VDDD - CM - Vsg left). A first VB from rhigh rose to 0.50 V at
   slow (rhigh's TC and the wcs corner). Fix: VB = a PTAT 1 uA in rppd, 0.27 / 0.32 / 0.34 V at slow /
   typ / fast; the latch bench now runs at VB + 30 mV (45 ns at slow).
9. The noise bench's T_int never came with the 0.73 pF integrating caps: O1 (the losing side) no
   longer reaches 0.3 V before regeneration. Fix: T_int from the winner, O2 (the earlier crossing: the
   larger noise).
10. The preamp bench's operating point failed at slow with the storage nodes floating (AZ = 0).
   Fix: `.options rshunt=1e12` in the preamp and noise benches (6 s on 6 pF: no effect at 1 kHz and up).

## Reference core, benches and the whole macro (2026-12-20)
1. FR-4: VREF = 48.9 mV clipped +4 A at -2.85 sigma of the npn13G2 mismatch. Cause: the TC correction
   only subtracted (11.6% of dVBE). Fix: RA (rhigh, 5%) in Q1's emitter adds and RC (rppd, 8%) in the
   eight's emitter subtracts; with the loop resistor in equal rppd/rhigh halves both take the same
   slope off dVBE and the rhigh/rppd corner ratio drops out to first order. VREF 53.7 mV, residue within
   +-0.04% at three corners and six crossings (`signoff sim ... core`).
2. A run killed by the build: the drift bench stopped with exit code -11 when `make logic` rewrote
   build/logic/sar_ctrl_cosim.so under it. Not a design failure: never rebuild build/ while runs use it.
3. The wake bench called VREF unsettled at typ (2.9 LSB off at the first MSB decision). Cause: its
   "settled" VREF was the mean over a conversion, which the trial kicks pull 0.5% below the undisturbed
   value. Fix: the settled VREF is read at the last conversion's MSB decision, the same phase as the
   first's: -0.002 LSB at typ.
4. After the first conversion, VREF was 10% off at every MSB decision at slow (wake: settled code 33 LSB
   from the ideal; VREFP and VREFN fell 190 mV when SMP_T rose and took over 2 us to recover). Cause:
   SMP_T rises half a clock before SMP_B, and the bottom plates were still on the references while the
   top plates (at about 0.64 V) were pulled to VSS: 4.5 pC a side from the 4 pF decoupling, then the
   buffers slewed. Fix: REF_EN = NOR(SMP_T, SMP_B, SMP_BD) in cdac: the bottoms float while the tops
   reset. Wake at slow: -0.9 LSB; the top-plate dip at SMP_B (FR-8) fell from -0.22 V to -2 mV.
5. typ stopped at 0.37 us of the supply ramp ('timestep too small' in the core's Q1) once the core had
   its emitter resistor and its extraction, and drift at slow stopped the same way at 46 us of its
   27 C run. Fix: gmin = 1e-11 in the whole-macro decks (typ, drift, offset, wake); a private rerun of
   that drift run went through with it. 10 pS across a junction is about 6 pA: an estimate, not a run
   compared with and without it.
6. Open: at slow, 85 C, the drift bench's first conversion (-4 A) once read 141 against 134 with the
   first comparator front end; a private run of the same conversion alone decided right (its bit-3
   residue was +0.16 mV). Seen before the reference-charge fix (4) and the new front end; re-run since:
   see the README's results.
7. Mended since (entry 9): with the stored-offset front end the drift bench's codes sit 1-2 LSB off its sub-LSB readings
   (row drift_decisions, 2.75 LSB at typ). A private 48 us run at typ, 27 C, with the top plates and the
   storage nodes saved at every decision: within one conversion the latch-input offset is constant, but
   it is -0.1, -0.8 and -1.2 mV in three conversions after -4, 0 and +4 A (about 130 uV at the DAC
   input), so the bit-1 decision of the +4 A conversion went wrong with +0.083 mV on the top plates.
   Cause: the storage RC (250 kOhm, 6 pF, 1.5 us) is longer than the 1 us with SMP_T = 1, and half of
   the previous conversion's last state (the latch's kickback at its last decision) survives. Not mended
   yet (signoff/pending).
8. The offset bench measured no offset for mismatch sample 8 at 85 C, 0.2 V (CI run of 2026-12-20: "no
   bracket"). Cause: the second common mode's search covered +-0.62 mV around the first's threshold, and
   that sample's threshold moved 1.5 mV. Fix: eight second-mode decisions (+-2.54 mV; the searcher's
   Verilator bench has a 200-unit case). A private run of that sample then read -1290 uV at 85 C, 0 V
   against -10 uV at 27 C, and +210 / +330 uV at 0.2 V; the same run at 85 C alone read the same, so it
   is not the history between transients. A private run with the storage nodes saved at every decision
   showed why: the latch-side difference of the storage caps wandered by 21 mV between decisions with the
   same input (the stored offset moved from decision to decision: entry 7's memory, worse at 85 C), while
   the preamp's own output offset during storage stayed within 0.3 mV. Mended with entry 7's fix (below).
9. Entry 7 mended, and `preamp_settle_hot`. (a) Storage: the switches S1/S2 take their gate from VDDA
   through a small level shifter in the preamp, and RS is 16 kOhm rppd (was 250 k rhigh). With the load
   in the loop, tau = (RS + Ron + R1) CS = 190-280 ns, and a previous difference falls to 0.5-2.7% after
   the 1 us window (was 53%). Alone this made drift_decisions worse (4.6 / 8.7 / 3.0 LSB). Cause: SMP_B
   rises half a clock into the SMP_T window; the top plates, each held by its reset switch, spike apart
   by up to 17 mV for 40 ns, depending on the code, and the fast storage kept -3.3 to +6.3 mV of it at
   the latch where the slow one had averaged it. Fix: SE, an lv NMOS 20u/0.13u from INP to INN while AZ
   = 1. drift_decisions 0.74 / 1.06 / 1.16 LSB (typ / slow / fast, `signoff sim ... drift --samples
   0`); noise +1 uV; the gain between the two common modes differs by 0.1% (was 0.01%). (b)
   preamp_settle_hot was mostly the bench: its step started from the AZ = 0 operating point, where the
   storage nodes float at their leakage balance; at slow 85 C that point failed and ngspice fell back to
   a transient one at the -100 mV start (gain 4.9, OUTN at -0.25 V). Fix: the bench stores before the
   step, as the converter does, and the latch holds TAIL at VSS in reset (MR5): 0.04-4.26 uV at the
   three corners, at 85 C and at six crossings.
10. Q1's stall (seen before as sample 6 of the drift bench at -40 C, 44 us). In the CI run of 2026-12-20
   with the front end of entry 9 (stopped once the cause was clear), drift mismatch samples 1, 4 and 7
   stopped in the core's Q1 ('timestep too small', after 'temperature limiting function received
   NaN') at 14.01, 53.03 and similar times: each 10-30 ns after a falling clock edge, when the trial
   kicks reach the references. Not self-heating: a private rerun of sample 1 with the npn13G2's
   self-heating off stopped at the same instant; VP moved only 0.15 mV around it (saved waveform). The
   buffer's input pair (WL 5000 um2, some 20 pF of gate) hangs on the core's diode node and takes the
   kicks through its tail. Tried: 1 pF on VP and VN (the sample-3 case at xtrtol 14 then ran, but the
   typ bench stopped at 0.37 us of its supply ramp); 0.2 pF (ran all three cases); 8 kOhm rppd from each
   core node to its buffer's input (ran them too, and a second whole CI run of 2026-12-20 went through
   every run with it, but VREF then settled 10.9 us after release at slow instead of 3.7, and at typ it
   sat up to 203 uV off at a decision: the resistor slows the core node's recovery from the kicks).
   Kept: 0.2 pF MIM on VP and VN, which leaves wake at slow at 3.7 us (private run). The stall moves with
   the time steps, so private reruns of three cases show the cure only for those; in the third whole CI
   run of that day (59 minutes, every bench at every corner and sample) no run stopped.
11. Mended (below): in the first CI run of 2026-12-20 (stopped early) the offset
   after the 27 C zero reading read 509 uV in mismatch sample 8 against 400 (sample 7: 394 uV). With
   the storage of entry 9 the search is clean (sample 8 at 0 V: 790 / 710 / 610 uV at -40 / 27 / 85 C;
   at 0.2 V: 590 / 510 / 430 uV). Both parts scale with the top plates' common-mode move during
   conversion, alpha (VREF_cm - VIN_cm): about 0.8 V at -40 C and 0 V, 0.6 V at 0.2 V, less at 85 C
   (VREF_cm is a VBE, CTAT). So that offset is a P/N difference of alpha (about 0.1% in that draw)
   acting on the move; it is CTAT while the customer's code scale is PTAT, and the worst shift (zeroed
   at 27 C, 0.2 V; read at -40 C, 0 V) was 200 uV from the common mode and 300 uV from the temperature.
   Each change of the netlist draws the samples anew (fixed seeds, other devices): in the second whole
   run every sample met the row (34-297 uV), in the third two missed (439 and 441 uV; sample 1: 750 /
   690 / 610 uV at 0 V and 610 / 530 / 470 uV at 0.2 V, the same pattern). Traced and mended: private
   runs of the front end alone (cdac, preamp and latch in reset; ideal references at a CM of 0.65 V,
   inputs at 0 or 0.2 V; 10 fixed-seed samples at typ; the storage nodes and the top plates read 1.4 us
   after the MSB trial) with the kit's mismatch switched off part by part (mm_ok = 0 on the other
   devices, and the pair's four mismatch parameters one at a time). The top plates' difference after
   the 0.61 V move had sigma 139 uV with everything varied, 133 uV with only the input pair M1/M2
   varied, 9 uV with only the array, 9 uV with only the cdac's switches; and of the pair's parameters
   only the length (3 nm a device, whatever its size) mattered (166 uV alone; Vth 0.3 uV). A preamp
   alone, its inputs driven by ideal sources, gave the second half: its output offset moved by sigma
   970 uV (about 110 uV at the input) from CM 0 to 0.6 V, again from the length. Cause: the pair stores
   its offset at CM 0 V and decides at 0.4-0.8 V, where a pair of unequal L differs in gate charge
   (the top plates move apart: goes as W dl) and in output conductance (goes as dl/L^2). Fix: the pair
   400/0.5 um -> 200/0.75 um, CN 0.11 -> 0.055 pF (the overlap goes with W). At the storage nodes the
   sigma fell from 1970 to 610 uV (200/1 um: 440 uV, but preamp_settle_hot 5.2 uV at slow and noise
   56 uV at fast). Whole macro (`signoff sim signoff/mocshuntsar.toml offset --corner typ --samples
   10`, 2026-12-20): offset after trim 9-243 uV (sample 1: 243, was 439; sample 10: 172, was 441),
   before trim 30-490 uV (was 90-750); in the sixth whole CI run of that day, whose netlist (ls_up's trip
   source) draws the samples anew, 40-139 uV after trim and 70-290 uV before. Cost: gain 6.6-7.8 (was 8.1-9.5); noise estimate 53.8 uV at
   fast (was 50.3), 54.1 uV at the worst crossing; preamp_settle_hot 4.49 uV at slow (was 4.26).
12. reltol 5e-4 (tried for CI's time in the drift and offset decks) turned decisions at slow. In the
   fourth whole CI run of 2026-12-20 drift_decisions read 4.54 LSB at slow (codes 515, 892 and 138 where
   the sub-LSB readings say 512.0, 888.9 and 134.9, at 85 C), while at typ every code and reading had
   matched the 1e-4 run within 0.01 LSB. A private rerun of the same netlist at slow with 1e-4 (run
   drift14) decided right (largest |code - reading| 0.95 LSB). Cause: the latch regenerates from
   microvolts, and a Newton tolerance of 5e-4 of the node voltage lets a decision go the other way; the
   residue on the top plates, which the reading uses, was not disturbed. Fix: reltol stays 1e-4 in every
   bench (the configuration's comment); CI's time is still on signoff/pending.
13. Open: the stall of entry 10 came back in the same run, in four of its 60 runs, all at 85 C: offset
   mismatch samples 4, 7 and 8 (at 8.0, 0.665 and 0.667 us of the 85 C transient, the last two during
   the supply ramp) and wake at fast (3.5 us, order VDDA first, the core still in power-down at zero
   current). Each names Q1 after 'temperature limiting function received NaN'. Private reruns: the 85 C
   transient alone did not stop (only after the -40 and 27 C ones in the same ngspice run); the wake case
   went through with any small change (self-heating of Q1 off, the eight's off, 10 fF on Q1's emitter,
   gmin 1e-10, reltol 5e-4); sample 7 with self-heating off in all nine core transistors still stopped at
   the same instant, now naming QP8 of ptat_bias. So a NaN enters the solution somewhere, and the
   self-heating thermal node is only where ngspice first notices it; not traced to its device yet. Self-heating
   itself, measured on the way (bench core at typ, its nine transistors with self-heating on and off): VREF
   41.675 / 53.725 / 64.155 mV against 41.742 / 53.811 / 64.256 mV at -40 / 27 / 85 C, a constant 0.16%,
   which the 27 C correction removes (residues 0.021 / -0.014% either way). The fifth and sixth whole CI runs that day
   (with ls_up's trip source, reltol 1e-4) had no stopped run.

## Power-down without VDDD, the buffers' stability, the logic's reset (2026-12-20)
The own rows typ_conversion, drift_decisions and core_loop that earlier entries name are now the locked
rows conversion_typ, conversion_corners and bias_startup, which read the same figures.
1. The refbuf bench read a phase margin of 110-116 deg (CR-2). Cause: the loop was opened on a copy
   of the OTA whose input followed its output, which bootstrapped the input pair's gate capacitance.
   Fix: FB as a port of ref_buf and Tian's double injection at FB, 66.2-67.2 deg at the three corners
   (`signoff sim signoff/mocshuntsar.toml refbuf --corner C`). Entry 7 of "ref_buf, preamp" is mended
   by this.
2. With the cdac, the preamp and the latch in the refbuf bench, every operating point failed gmin and
   source stepping and fell back to a transient one: 5-7 minutes a corner, and pd_na read 4.8 nA
   instead of 2.4. Cause: the latch in reset behind the preamp's floating storage nodes. Fix: the latch
   is left out of that bench (it sits two stages from the reference), and the top plates are held at
   0.5 V through 1 GOhm. The operating point converges, and x1's figures equal the old bench's.
3. DOUT was unknown after reset. It had no reset and was held through PD, so in Icarus dout[9:0] was x
   from PD until the first DRDY: the reset test gives reset_unknowns = 10 on the RTL of 7695fc6, where the
   two-state Verilator bench showed nothing. Fix: DOUT is cleared in reset; reset_unknowns is 0 (bench
   `logic`).
4. A whole-macro run stopped with exit code -11 when `make logic` rebuilt build/logic/sar_ctrl_cosim.so
   under it (as in "Reference core, benches and the whole macro", entry 2). Not a design failure: build/
   is never rebuilt while a run uses it; copies of the tree take the private runs.
5. The preamplifier drew 25-30 uA from VDDA with VDDD at 0 (CR-1). ls_up read PD = 1 and the bias
   stopped, but the AZ level shifter had no power-down input, so AZX floated near 1.37 V and the ML3/ML4
   inverter conducted from rail to rail (tt: 25.8 uA at 27 C, 30.4 uA at -40 C). Fix: PD_HV into the
   preamp, with MLP holding AZX at VSS. The pd_vddd bench (VDDA ramped with VDDD at 0) reads at most 1.5 nA
   (fast, 85 C; `signoff sim signoff/mocshuntsar.toml pd_vddd --corner fast`).
6. Open: the whole macro with VDDD dropped while converting stopped with 'timestep too small' in the
   core's npn13G2 after ls_up's trip (typ with one timing, fast), and during the supply ramp at slow
   (with Q1's self-heating off, in X9 instead): the stall of "Reference core, benches and the whole
   macro", entry 13. The runs that went through read 0.10 nA from VDDA (typ) and 1.47 nA (fast, Q1's
   self-heating off, a diagnostic only). The case is not a bench row yet: a run that stalls voids
   its rows, and at typ and fast it stalled (signoff/pending, pd-vddd-drop).
7. In the first whole CI run after the preamp gained its PD port, every refbuf run stopped with 'Too
   few parameters for subcircuit type "preamp"': the refbuf bench, changed at the same time to load the
   reference with the cdac and the preamp, placed the preamp with its old ports. Fix: PD tied to VSS in
   that bench (`signoff sim signoff/mocshuntsar.toml refbuf --corner typ`: 66.7 deg, as before).
8. The same stall, twice in 66 runs of the first whole CI run after these changes: offset at typ, in its
   -40 C transient at 44 us while converting, and pd at slow, in its power-up at -40 C (0.53 us, the
   core at zero current). Each log shows 'The temperature limiting function received NaN' just before
   'timestep too small' in the core's Q1. Read in ngspice's source (not shown by a run of ours): the
   VBIC model takes the device temperature as a base temperature plus the thermal node's voltage, with
   no lower bound, so a Newton iterate that pulls that node further down than the base temperature
   gives the logarithms and powers of the temperature ratio a negative argument (NaN); and DEVlimitlog, which damps that node's
   steps, replaces a NaN by 0 only once in a process (a static flag), so a second NaN in the same
   ngspice run reaches the solution and the step collapses. That is why a run stops only after an
   earlier NaN, why the -40 C and 85 C transients of a three-temperature run stop where the same
   transient alone does not, and why a small change (of steps, gmin, or which device heats) moves the
   stall to another run. Mended here only in part: the power-down current with VDDD at 0 runs as its
   own bench (pd_vddd), and pd's own run is again judged at fast alone, so the new runs at typ and slow
   no longer share a process with it. A reproducer: the pd bench of dd36fa6 at slow (`signoff sim
   signoff/mocshuntsar.toml pd --corner slow`) stops at 0.529 us every time, the core at zero current
   and VDDA at 1.59 V of its ramp. Private variants of that run: self-heating off in all 28 npn13G2, or
   on in Q1 alone, gives no NaN; on in the core's nine alone, the stop in Q1; on in ptat_bias's 19
   alone, a stop in QP8 at 0.716 us; gmin 1e-10 or 1e-9 gives one NaN (rescued) and no stop;
   chgtol 1e-16 gives none. The stall itself stays open (entry 13 of "Reference core,
   benches and the whole macro"; signoff/pending, ci-time and pd-vddd-drop).
9. The offset bench's typ run stopped the same way at 44.01 us of its -40 C transient, in two whole CI
   runs of 2026-12-21 on the same netlist: a deterministic stop, not chance (the reproducer of entry 8
   behaves alike). Worked round, not mended: a breakpoint at 43.99 us of each transient of that
   bench moves its time steps after that instant, and the typ run goes through (`signoff sim
   signoff/mocshuntsar.toml offset --corner typ --samples 0`). Every other run of the bench changes
   after 43.99 us too; the whole CI run is the check that none of them stops.

## The model and its bench (2026-12-21)

1. The model bench's first run of the drift deck converted nothing: every DRDY measure failed. The
   driver wrote the deck's own includes with absolute paths, but $ROOT sat in the included top level,
   so d_cosim looked for `$ROOT/build/logic/sar_ctrl_cosim.so` and ran without its logic. Fixed by
   writing every project include into the deck with $ROOT replaced, as signoff does for a deck, and
   by failing the run on ngspice's "Cannot open" and "failed to load" lines.
2. The drift deck picked each conversion's current as `i$&kk`, but `$&kk` prints 1 as
   1.000000e+00 in a measure's argument. The currents now sit in a vector indexed by the
   conversion (`seq[k]`), filled from the parameters after each transient.
3. The first model had a comparator offset of its own besides the offset taken at sampling. At the
   corners the kit's devices carry no mismatch, so there was no block run to give it, and the driver
   stopped on the missing plusarg. The converter's whole offset, comparator included, is now one
   input-referred figure taken from the transistor drift run's -4 and +4 A readings at 27 C.

## sar_ctrl on the OpenROAD flow (2026-12-21)

1. LATCH showed -451 ns of setup slack: latch_en's rising-edge path through the gate was timed
   against LATCH's falling-edge output budget. Fixed by `set_false_path -rise_from clk -to latch` in
   flow/sar_ctrl.sdc; latch_en's timing at the gate is judged as the FR-11 margin (row
   `flow_latch_gate`).
2. Detailed routing took 175 s to clear one Metal3 spacing error between the clk pin and a via stack
   of the power ring at the right edge. Fixed by keeping the pins off the left and right edges
   (PLACE_PINS_ARGS); routing then took 39-71 s.
3. A short deck of the routed cells (flow/routed_check.sp) stopped with 'timestep too small' at PD's
   release, with PD driven by an ideal source and nothing else on it, while the Yosys netlist in the
   same deck ran. It ran with ngspice's default options, or with 1 kOhm and 1 pF at PD. PD now comes
   through 1 kOhm and 1 pF in that deck, as CLK does.
4. With the clock gated in reset (WR-1), the first routed run missed the LATCH gate margin:
   -0.203 ns at slow, -0.087 ns at fast (row `flow_latch_gate`, `flow/run.sh`, 2026-12-21). TritonCTS
   built one tree for the ungated CLK, which reached the LATCH gate through two buf_4, and another
   behind the clock gate, so CLK's rise arrived at the gate after latch_en had moved. The tree also
   added 16 buf_4 and 8 dummy loads that leak in power-down. Fixed by building no tree:
   flow/clock_gates.tcl puts one buf_1 after the clock gate for each group of 8 flops, and every
   clock net keeps its driver. The margin is then 0.320 ns, and the worst hold slack at fast
   0.121 ns.

## The self-heating stall, tried again (2026-12-21)

1. Open, and not mended by any option that CI can afford. Two deterministic reproducers were run:
   the pd bench of dd36fa6 at slow, which stops at 0.529 us of its -40 C power-up, and the offset
   bench of 9dabe8a at typ with its 43.99 us breakpoint taken out, which stops at 44.01 us of its
   -40 C transient. Each names the core's Q1 after 'The temperature limiting function received NaN'.
   The pd bench of 9dabe8a at slow (a corner where CI does not run it) stops the same way at 0.447 us.
   Variants of the first, each with one option added to the configuration's, stopped at the same
   instant: gmin 1e-10 (in place of 1e-11), itl4 100, abstol 1e-13, maxord 2, rshunt 1e12. Only a
   smaller chgtol cleared it (ngspice's default is 1e-14): 1e-15 and 1e-16 both ran all three
   temperatures. chgtol 1e-15 also cleared the offset reproducer, with the same figures as the CI run
   (offset 10 uV, shift 22.89 uV at typ). The cost rules it out: that offset run took 1457 s against
   about 780 s with the breakpoint (1.9 times), and the pd bench at fast took 126 s (1e-15) and 134 s
   (1e-16) against 112 s. On every whole-macro run that would take the whole CI run past its 95
   minutes. So the breakpoint in the offset bench stays, the VDDD drop while converting stays on
   signoff/pending (pd-vddd-drop), and chgtol 1e-15 is the candidate once CI's time allows it.

## The buffers driven from the core (2026-12-21)

1. With the core at the buffers' IN, ngspice found no operating point for the refbuf bench. The first
   Newton step gave NaN in an npn13G2's self-heating ("The temperature limiting function received
   NaN"), and gmin stepping and source stepping failed after it. The transient operating point
   (`optran`) failed the same way with its supply ramp, and without it a smaller deck ended in the
   loop's dead state. Nodesets on the core, the bias and the buffers' nets were not enough: in
   private runs the operating point converged only with every net of the deck set near its running
   value. Fixed by a driver, bench/refbuf.tcl. It runs the deck's start-up transient, writes every
   node's last value with ngspice's `wrnodev`, and gives them to the analyses as nodesets. The
   operating point then converges at once to the running state (row `refbuf_op_start`: VP and VN
   within 100 uV of the start-up's last point).
2. The refbuf bench's power-down reading, PD raised through ls_up, stopped the transient: with the
   bias off, the core's npn13G2 sit at zero current, where their self-heating stalls. Taken on the
   buffer with an ideal input and IBIAS instead, its PDB_HV dropped by a source, the same second
   transient of the deck failed after its initial solution (NaN in the self-heating, then gmin and
   source stepping failed), and so did the operating point at IN = 0.95 V of the output-range check
   (private runs at typ). The power-down current and the output range at 0.45 and 0.95 V are left out
   of the bench; the offset at 0.75 V stays.
3. With the core at IN, the kick row `refbuf_kick` misses at slow: +8.2 uV 450 ns after the 10 mV
   kick on 4 pF, against +-5 uV (-3.7 uV at typ). With an ideal source at IN the same kick left
   -1.3 uV at slow (CI run of a0cc780), so the core at IN makes the difference. Its path (VP kicked
   through the input pair's gate, and its recovery) has not been traced yet. Open in signoff/pending.
4. With the core at IN, the locked row `refbuf_stability` misses at fast: 58.98 deg on C_dec alone
   (the buffer on VN), against 60 deg (61.07 deg at typ, 62.85 deg at slow). Part of it is the bias:
   ptat_bias gives the buffer 3.88 uA at fast where the ideal PTAT source gave 2.98 uA, so gm rises
   from 134 to 168 uS and the unity-gain frequency from 2.28 to 2.78 MHz. Not fixed yet: it is open
   in signoff/pending, with what moves it.

## The model over the DAC's mismatch (2026-12-21)

1. At mismatch samples 2, 3 and 5 the model_mismatch bench stopped in noise.sp ("measure tx
   when(WHEN): out of interval"): its latch part decides 10 uV once to read the integration time, and a
   sample's latch offset turned the decision round. The ramp needs only the capacitances from the
   sample, so VREF and the noise now come from the typical models, as in the model bench.


## The reference chain's noise bench (2026-12-21)

1. The noise bench's reference chain (ls_up, ptat_bias, ptat_core and both buffers, as at the top
   level) had no operating point for `.noise`. From zero the self-biased loop's operating point
   stopped on 'The temperature limiting function received NaN' (npn13G2 self-heating), and gmin or
   source stepping landed on the dead state (VP 0.29 V, IB_PRE 30 pA). The bench now starts every part
   from zero in a transient, as the other benches do, and writes the settled nodes into nodesets
   (alterparam, then reset) before any other analysis.
2. The cdac needs gmin stepping from zero, and the chain does not survive it: with the DACs of parts
   A and B beside the chain, every operating point fell back to a transient one from zero, the chain
   came up dead, and its IB_PRE of 0.1 nA biased the other preamps (preamp gain 1.6e-7). Fixed by
   nodesets on the DACs' nodes too, Newton's iteration limit at 2000, and no `alter` between analyses:
   the sampling-instant states of B and C are copies (B0, C0), so every analysis has the same
   operating point.
3. The nodesets of the npn13G2 thermal nodes inside the drawn ptat_core (xfcore.x2.t) were renamed by
   signoff, which maps a probe below a drawn cell to the extracted net names (x2/t to x2_t), and
   ngspice refused the line. The bench places the core one subcircuit down (ptat_core_in_bench), where
   the names stay as written.
4. C_dec of 8 pF (73 x 73 um MIM, the buffers unchanged) stopped the typ bench at 0.43 us of its
   supply ramp, 'timestep too small' in the core's Q1 (npn13G2), the stall that moves with the time
   steps (configuration notes). Not kept; C_dec stays 4 pF until that stall is mended.
5. Two changes to ref_buf raised the reference's noise instead of lowering it (a chain deck without
   the DAC, fast, 85 C, VREF after a 31 ns pole, 81.6 uV as drawn). The fold sinks and every unit on
   VBN degenerated by rppd for 0.15 V (VR's diode MBR and the VCN diode too, so the currents held)
   gave 88.1 uV: the sinks' channel noise at VREF rose from 16 to 24 uV each. The tail's bias unit
   four times wider (MB2 40 um, MPB 2 um, mirror ratio 6) gave 89.4 uV: MB2's part rose from 48 to
   66 uV. Its part grows with frequency (0.14 nV/rtHz at 10 kHz, 11 nV/rtHz at 1 MHz), so it comes
   through a path that closes above the loop's band, not through the DC mirror ratio. Neither was
   kept.
6. C_dec of 8 pF (73 x 73 um) on the current netlist, the buffers unchanged: the refbuf bench with
   the core at IN met both of its rows (phase margin 67.8 / 69.7 / 65.5 deg, kick error -1.2 / +1.1 /
   -0.6 uV at typ / slow / fast, the kick still 40 fC), and the typ bench converted (code 892, -1.24
   LSB, 377.2 uW) and wake at slow held, but the reference's largest move between the ten decisions
   of the typ conversion rose from 4.98 to 25.1 uV (row `typ_ref_move`, 5 uV): with the same gm the
   larger C_dec recovers from the trials' kicks half as fast. Runs of 2026-12-21 on a copy of 5b2b379
   with C_dec changed in the top level and the refbuf bench. Not kept: C_dec must grow with the
   buffers' gm, which ties it to the noise repair above.
