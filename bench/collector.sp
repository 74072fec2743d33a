* collector: every npn13G2 collector in every state, start-up and power-down included (DR-6, DR-8, DR-12)
* Three copies of ls_up + ptat_bias + ptat_core in one transient, each with its own supplies:
*   A: VDDD on; VDDA ramps 0 -> vdd_hv in 10 us with PD = 1; then PD 1 -> 0 (20 us) -> 1 (50 us) -> 0 (70 us).
*   B: VDDD at 0 while VDDA ramps (PD pin at 0: ls_up must read PD = 1); VDDD rises at 30 us, PD = 0.
*   C: VDDD on, PD = 0 throughout: the start-up runs during the VDDA ramp itself; then VDDD falls to 0 in
*      1 us at 80 us with PD still 0 (DR-12: ls_up's trip source must turn PD_HV to 1 and the bias off).
* Loads stand in for the blocks that take the bias: a diode-connected hv NMOS on each IB_BUF pin (the
* reference buffers) and a diode-connected hv PMOS from VDDA on IB_PRE (the preamplifier).
* Judged at vdd_hv = 3.6 V (signoff --at vdd_hv=3.6). Transistors at the corner.

* ---- Include: none (signoff supplies models, corner, temperature, .spiceinit and the cells)

* ---- Options (abstol 0.1 pA: at fast the near-off core diodes carry pA in PD and the default 1 pA
* stalled the step when VDDD rose under VDDA, see failures)
.options itl4=100 abstol=1e-13 chgtol=1e-16

* ---- Parameters
.param tr = 10u          $ VDDA ramp time
.param te = 1n           $ PD and VDDD edge time

* ---- Force
VDDAA vddaa 0 pwl(0 0 2u 0 {2u+tr} {vdd_hv})
VDDDA vddda 0 pwl(0 0 1u {vdd})
VPDA pda 0 pwl(0 0 1u {vdd} 20u {vdd} {20u+te} 0 50u 0 {50u+te} {vdd} 70u {vdd} {70u+te} 0)
VDDAB vddab 0 pwl(0 0 2u 0 {2u+tr} {vdd_hv})
VDDDB vdddb 0 pwl(0 0 30u 0 31u {vdd})
VPDB pdb 0 0
VDDAC vddac 0 pwl(0 0 2u 0 {2u+tr} {vdd_hv})
VDDDC vdddc 0 pwl(0 0 1u {vdd} 80u {vdd} 81u 0)
VPDC pdc 0 0

* ---- DUT (and the stand-in loads)
xlsa vddaa vddda 0 pda pdhva pdbhva pga ls_up
x1a vddaa 0 pdhva pdbhva vpa vna ibpa ibna iprea pga ptat_bias
x2a vpa vna 0 ptat_core
XMLPA ibpa ibpa 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLNA ibna ibna 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLRA iprea iprea vddaa vddaa sg13_hv_pmos w=4u l=2u ng=1 m=1
xlsb vddab vdddb 0 pdb pdhvb pdbhvb pgb ls_up
x1b vddab 0 pdhvb pdbhvb vpb vnb ibpb ibnb ipreb pgb ptat_bias
x2b vpb vnb 0 ptat_core
XMLPB ibpb ibpb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLNB ibnb ibnb 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLRB ipreb ipreb vddab vddab sg13_hv_pmos w=4u l=2u ng=1 m=1
xlsc vddac vdddc 0 pdc pdhvc pdbhvc pgc ls_up
x1c vddac 0 pdhvc pdbhvc vpc vnc ibpc ibnc iprec pgc ptat_bias
x2c vpc vnc 0 ptat_core
XMLPC ibpc ibpc 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLNC ibnc ibnc 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XMLRC iprec iprec vddac vddac sg13_hv_pmos w=4u l=2u ng=1 m=1

* ---- Measures: in Control, after the one transient: the highest voltage on every npn13G2 collector
* of each copy (Qa, the eight Qb, QD, QR, the eight QP, Q1, Q2-Q9); A's loop and start-up currents
* settled with PD = 0 (45-50 us) and its VDDA current in PD (65-70 us); PD as B reads it with VDDD at
* 0 (25 us); B's loop at the end (95-100 us), C's before its VDDD falls (75-80 us); after C's VDDD
* fell: PD_HV as a fraction of VDDA at 99 us (vddd_drop_pd_frac) and C's loop at 95-100 us
* (vddd_drop_loop_ua); t_start_us: from A's PD release (20 us) until its VREF stays within 0.1% of its
* settled value; vcore_min_v: the lowest VP or VN of A after its ramp (a kick below VSS forward-biases
* the collector-substrate junctions)

* ---- Probe
.save v(x1a.ba) v(x1a.cb) v(x1a.bd) v(x1a.cr) v(x1a.cp) v(vpa) v(vna)
.save v(x1b.ba) v(x1b.cb) v(x1b.bd) v(x1b.cr) v(x1b.cp) v(vpb) v(vnb)
.save v(x1c.ba) v(x1c.cb) v(x1c.bd) v(x1c.cr) v(x1c.cp) v(vpc) v(vnc)
.save @n.x1a.xmpb.nsg13_hv_pmos[ids] @n.x1a.xms1b.nsg13_hv_nmos[ids] @n.x1a.xms2.nsg13_hv_pmos[ids]
.save @n.x1a.xmu.nsg13_hv_pmos[ids] i(vddaa) v(pdhvb) @n.x1b.xmpb.nsg13_hv_pmos[ids]
.save @n.x1c.xmpb.nsg13_hv_pmos[ids] v(pdhvc) v(vddac)

* ---- Control
.control
tran 20n 100u uic
meas tran vca_a max v(x1a.ba)
meas tran vcb_a max v(x1a.cb)
meas tran vcd_a max v(x1a.bd)
meas tran vcr_a max v(x1a.cr)
meas tran vcp_a max v(x1a.cp)
meas tran vp_a max v(vpa)
meas tran vn_a max v(vna)
meas tran vca_b max v(x1b.ba)
meas tran vcb_b max v(x1b.cb)
meas tran vcd_b max v(x1b.bd)
meas tran vcr_b max v(x1b.cr)
meas tran vcp_b max v(x1b.cp)
meas tran vp_b max v(vpb)
meas tran vn_b max v(vnb)
meas tran vca_c max v(x1c.ba)
meas tran vcb_c max v(x1c.cb)
meas tran vcd_c max v(x1c.bd)
meas tran vcr_c max v(x1c.cr)
meas tran vcp_c max v(x1c.cp)
meas tran vp_c max v(vpc)
meas tran vn_c max v(vnc)
meas tran vpmin_a min v(vpa) from=12u to=100u
meas tran vnmin_a min v(vna) from=12u to=100u
meas tran iloop_a avg @n.x1a.xmpb.nsg13_hv_pmos[ids] from=45u to=50u
meas tran isu_inj avg @n.x1a.xms1b.nsg13_hv_nmos[ids] from=45u to=50u
meas tran isu_pu avg @n.x1a.xms2.nsg13_hv_pmos[ids] from=45u to=50u
meas tran isu_u avg @n.x1a.xmu.nsg13_hv_pmos[ids] from=45u to=50u
meas tran ipd_a avg i(vddaa) from=65u to=70u
meas tran pd_hv_b_v find v(pdhvb) at=25u
meas tran iloop_b avg @n.x1b.xmpb.nsg13_hv_pmos[ids] from=95u to=100u
meas tran iloop_c avg @n.x1c.xmpb.nsg13_hv_pmos[ids] from=75u to=80u
meas tran iloop_cd avg @n.x1c.xmpb.nsg13_hv_pmos[ids] from=95u to=100u
meas tran pdhv_cd find v(pdhvc) at=99u
meas tran vdda_cd find v(vddac) at=99u
let vcs = vector(21)
let vcs[0] = vca_a
let vcs[1] = vcb_a
let vcs[2] = vcd_a
let vcs[3] = vcr_a
let vcs[4] = vcp_a
let vcs[5] = vp_a
let vcs[6] = vn_a
let vcs[7] = vca_b
let vcs[8] = vcb_b
let vcs[9] = vcd_b
let vcs[10] = vcr_b
let vcs[11] = vcp_b
let vcs[12] = vp_b
let vcs[13] = vn_b
let vcs[14] = vca_c
let vcs[15] = vcb_c
let vcs[16] = vcd_c
let vcs[17] = vcr_c
let vcs[18] = vcp_c
let vcs[19] = vp_c
let vcs[20] = vn_c
let vc_max_v = vecmax(vcs)
let loop_ua = abs(iloop_a) * 1e6
let loop_b_ua = abs(iloop_b) * 1e6
let loop_c_ua = abs(iloop_c) * 1e6
let vddd_drop_loop_ua = abs(iloop_cd) * 1e6
let vddd_drop_pd_frac = pdhv_cd / vdda_cd
let startup_ua = (abs(isu_inj) + abs(isu_pu) + abs(isu_u)) * 1e6
let pd_ua = abs(ipd_a) * 1e6
let vr = v(vpa) - v(vna)
meas tran vref_a avg vr from=45u to=50u
let err = abs(vr - vref_a) / vref_a
let n = length(time)
let idx = 0
let i = 0
while i < n
  if time[i] > 20u
    if time[i] < 45u
      if err[i] > 1e-3
        let idx = i
      end
    end
  end
  let i = i + 1
end
let t_start_us = (time[idx] - 20e-6) * 1e6
let vcore_min_v = vpmin_a
if vnmin_a < vpmin_a
  let vcore_min_v = vnmin_a
end
let t_end_us = time[length(time) - 1] * 1e6
print vc_max_v loop_ua startup_ua pd_ua t_end_us t_start_us vcore_min_v pd_hv_b_v loop_b_ua loop_c_ua
print vddd_drop_pd_frac vddd_drop_loop_ua
.endc
.end
