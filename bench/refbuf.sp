* refbuf bench

* ---- Include: none (signoff adds models and cells)

* ---- Options
* a 5 uV error on a 0.75 V node: tolerances well below it (the 1 ns step limit also holds it)
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---- Parameters
* Ramp the supplies from zero in 1 us with PD held at 1 and released at tpd (ramp = 1: the driver's
* start-up run), or hold them and PD at 0 (ramp = 0: every analysis below)
.param ramp=0 tpd=1.2u
* x4's input, where the systematic offset is read
.param vin_mid=0.75
* decoupling capacitor on OUT, for the kick's charge (the MIM below is 4.0 pF)
.param cdec=4p
* kick: 10 mV on cdec, as a 1 ns current pulse
.param qkick={10m*cdec}
.param tkick=2u

* ---- Force
* supplies: their DC values are the running levels, for the operating point
vdda vdda 0 dc {vdd_hv} pwl(0 {vdd_hv*(1-ramp)} 1n {vdd_hv*(1-ramp)} 1u {vdd_hv})
vddd vddd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd*(1-ramp)} 1u {vdd})
vss vss 0 0
* ammeter: x1's VDDA
vam1 vdda vdda1 0
* PD at the VDDD level through 1 kOhm: 1 through the ramp, released at tpd
vpds pds vss dc 0 pwl(0 {vdd*ramp} {tpd} {vdd*ramp} {tpd+1n} 0)
rpda pds pda 1k
rpdb pds pdb 1k

* x1 and x1n outputs: C_dec and, on x1, the kick pulse
xc1 out1 vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
ikick vss out1 dc 0 pwl(0 0 {tkick} 0 {tkick+0.1n} {qkick/1n} {tkick+1n} {qkick/1n} {tkick+1.1n} 0)
xc1n out1n vss cap_cmim w=51.6e-6 l=51.6e-6 m=1

* x2 and x3 outputs: C_dec each
xc2 vrp vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
xc3 vrn vss cap_cmim w=51.6e-6 l=51.6e-6 m=1

* injection at FB of each broken loop: voltage first, the control block swaps to current
vinj1 fb1 out1 dc 0 ac 0
iinj1 vss fb1 dc 0 ac 0
vinj1n fb1n out1n dc 0 ac 0
iinj1n vss fb1n dc 0 ac 0
vinj2 fb2 vrp dc 0 ac 0
iinj2 vss fb2 dc 0 ac 0
vinj3 fb3 vrn dc 0 ac 0
iinj3 vss fb3 dc 0 ac 0

* DAC inputs (the input switches are open): the shunt's common mode through 1 kOhm
vcm cm vss 0.1
rvip cm vip 1k
rvin cm vin_dac 1k
* top plates at the mid-conversion common mode, as their sampled charge holds them: the off top switches
* would leak them to VSS, where the preamp's input and the switches' junctions load them more
vtcm tcm vss 0.5
rtp tcm topp 1g
rtn tcm topn 1g
* codes at the VDDD level: BP = 1000000000, BN = 0111111111, sampling switches open

* offset: x4 from an ideal input and an ideal PTAT IBIAS (2.5 uA at 27 C, sourced into the pin)
vin in4 vss dc {vin_mid}
bib4 vss ibias4 i=2.5u*(temper+273.15)/300.15
xc4 out4 vss cap_cmim w=51.6e-6 l=51.6e-6 m=1

* ---- DUT
* core a: ls_up, ptat_bias and ptat_core with 0.2 pF on each node as in the top level; x1 on VP and
* x1n on VN, each on C_dec alone; IB_PRE into a preamp with its inputs held
xlsa vdda vddd vss pda pd_hva pdb_hva pga ls_up
xbiasa vdda vss pd_hva pdb_hva vpa vna ibpa ibna iprea pga ptat_bias
xcorea vpa vna vss ptat_core
xcvpa vpa vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcvna vna vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
x1 vdda1 vss vpa fb1 out1 ibpa pdb_hva ref_buf
x1n vdda vss vna fb1n out1n ibna pdb_hva ref_buf
xprea vdda vss tcm tcm outpa outna iprea vss pd_hva preamp

* core b: the same, its two buffers on a cdac at code 512 into the preamp, as in the top level
xlsb vdda vddd vss pdb pd_hvb pdb_hvb pgb ls_up
xbiasb vdda vss pd_hvb pdb_hvb vpb vnb ibpb ibnb ipreb pgb ptat_bias
xcoreb vpb vnb vss ptat_core
xcvpb vpb vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcvnb vnb vss cap_cmim w=11.5e-6 l=11.5e-6 m=1
x2 vdda vss vpb fb2 vrp ibpb pdb_hvb ref_buf
x3 vdda vss vnb fb3 vrn ibnb pdb_hvb ref_buf
xdac vip vin_dac vrp vrn topp topn vss vss vddd vss vss vss vss vss vss vss vss vss
+ vss vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vss cdac
xpre vdda vss topp topn outp outn ipreb vss pd_hvb preamp

* offset
x4 vdda vss in4 out4 out4 ibias4 pdb_hva ref_buf

* ---- Measures
* ref_buf, cdac, preamp, ls_up and ptat_bias as their schematic netlists and ptat_core as its
* extraction, at the corner signoff supplies. Two copies of the macro's reference chain drive the buffers' IN
* from VP and VN with the core's own source impedance, and their IBIAS from ptat_bias. Copy a loads
* each buffer with C_dec alone (the 51.6 x 51.6 um MIM of the top level). In copy b, x2 drives VREFP
* and x3 VREFN of a cdac held in the conversion state that hangs the most capacitance on VREFP, each
* with its own C_dec, and the top plates feed the preamp, as in the macro. Each preamp takes IB_PRE
* of its copy. The latch is left out: it sits behind the preamp's storage caps, and with it in reset
* the operating point fails and falls back to a transient one at every analysis.
*
* The self-biased loop has no unique operating point, and ngspice linearises only an operating point.
* So bench/refbuf.tcl first runs this deck with ramp = 1 and its control block replaced by the start-up
* of the system benches (supplies ramped from zero with PD = 1, PD released at 1.2 us; 12 us, uic), and
* takes the last state of every node as a nodeset for this run, where the supplies are held. The
* nodesets choose the running solution of the loop and move nothing else. loop_ua (the smaller loop
* current of the two copies), vp_*_v and vn_*_v are read at that operating point; the driver prints
* op_start_uv, the largest difference of VP or VN from the start-up's last point, so a dead copy or
* another state fails a row.
*
* Each loop is broken at FB with a 0 V source (vinj, + at FB, - at OUT), so the DC feedback holds.
* Per loop two AC runs: a 1 V injection in vinj, then a 1 A injection (iinj) into FB. With v(FB) and
* i(vinj) of the first run (Vv, Iv) and of the second (Vi, Ii), Tian's two-port formula gives the loop
* gain
*   S = 2 (Iv Vi - Vv Ii) + Vv + Ii,   T = -S / (S - 1)
* (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, January 2001). T includes the input pair's gate at FB as a load on OUT,
* the core at IN, and for x2 and x3 the cdac's switches and the other buffer's loop. Only one loop of a
* copy is driven in a run: x1 and x2 first, then x1n and x3.
*
* Figures for each loop: a0_db (T at 10 Hz), ugf_mhz (|T| = 1), pm_deg = 180 + phase(T) there,
* gm_db = -|T| in dB where the phase of T reaches -180 deg (f180_mhz). Suffixes: _c for x1 (VP, C_dec
* alone), _cn for x1n (VN, C_dec alone), _dac for x2 (VP, cdac) and _dacn for x3 (VN, cdac). pm_deg
* and ugf_mhz without a suffix are those of the loop with the smallest margin, gm_db the smallest gain
* margin, a0_db that of x1. gm_us = 1/|Zout| of x1 at 10 kHz.
* The DAC state: BP = 512 (bit 9 alone), BN = NOT BP, SMP_T = SMP_B = 0. Each half then has 512 units on
* VREFP and 512 on VREFN, the code with the largest series load on VREFP: 2 x 512 x 512 / 1024 = 512
* units (3.5 pF) with the top plates floating, more with their parasitics and the preamp's input.
*
* From x1: kick_err_uv, 40 fC into OUT in 1 ns (10 mV on 4 pF, DR-10), OUT - (OUT before the kick)
* 450 ns after it; kick_ring_uv the largest swing below the pre-kick level 50-450 ns after it; vos_core_uv
* = OUT - VP at the operating point; ivdda_ua its VDDA current there.
* From x4, with an ideal input and IBIAS: vos_sys_uv = OUT - IN at IN = 0.75 V, beside vos_core_uv. The output range at IN = 0.45 and 0.95 V and the power-down current
* are left out: with the core in the deck, the operating point at IN = 0.95 V failed (NaN in the
* npn13G2 self-heating), and so did a second transient, in private runs at typ.

* ---- Probe
.save v(vpa) v(vna) v(vpb) v(vnb) v(in4) v(out1) v(out4) v(fb1) v(fb1n) v(fb2) v(fb3) i(vam1)
.save i(vinj1) i(vinj1n) i(vinj2) i(vinj3)

* ---- Control
.control
* operating point of the running loop
op
let ivdda = i(vam1)*1e6
let vos_core = (v(out1)-v(vpa))*1e6
let vos = (v(out4)-v(in4))*1e6
let loop_a = abs(@n.xbiasa.xmpb.nsg13_hv_pmos[ids])*1e6
let loop_b = abs(@n.xbiasb.xmpb.nsg13_hv_pmos[ids])*1e6
let loop_ua = loop_a
if loop_b < loop_a
  let loop_ua = loop_b
end
let vp_a_v = v(vpa)
let vn_a_v = v(vna)
let vp_b_v = v(vpb)
let vn_b_v = v(vnb)
let vref_a_mv = (v(vpa)-v(vna))*1e3
let vref_b_mv = (v(vpb)-v(vnb))*1e3
echo "ivdda_ua = $&ivdda"
echo "vos_core_uv = $&vos_core"
echo "vos_sys_uv = $&vos"
echo "loop_a_ua = $&loop_a"
echo "loop_b_ua = $&loop_b"
echo "loop_ua = $&loop_ua"
echo "vp_a_v = $&vp_a_v"
echo "vn_a_v = $&vn_a_v"
echo "vp_b_v = $&vp_b_v"
echo "vn_b_v = $&vn_b_v"
echo "vref_a_mv = $&vref_a_mv"
echo "vref_b_mv = $&vref_b_mv"

* round 1, x1 and x2: voltage injection, then current injection
alter vinj1 acmag = 1
alter vinj2 acmag = 1
ac dec 50 10 10g
let vv1 = v(fb1)
let iv1 = i(vinj1)
let vv2 = v(fb2)
let iv2 = i(vinj2)
alter vinj1 acmag = 0
alter vinj2 acmag = 0
alter iinj1 acmag = 1
alter iinj2 acmag = 1
ac dec 50 10 10g
* closed-loop output impedance of x1: the 1 A into FB flows into OUT
meas ac zcl find vm(fb1) at=10k
let gm_us = 1e6/zcl
echo "gm_us = $&gm_us"
let t_c = -(2*(ac1.iv1*v(fb1) - ac1.vv1*i(vinj1)) + ac1.vv1 + i(vinj1))
let t_c = t_c/(-t_c-1)
let t_dac = -(2*(ac1.iv2*v(fb2) - ac1.vv2*i(vinj2)) + ac1.vv2 + i(vinj2))
let t_dac = t_dac/(-t_dac-1)
alter iinj1 acmag = 0
alter iinj2 acmag = 0

* round 2, x1n and x3
alter vinj1n acmag = 1
alter vinj3 acmag = 1
ac dec 50 10 10g
let vv1n = v(fb1n)
let iv1n = i(vinj1n)
let vv3 = v(fb3)
let iv3 = i(vinj3)
alter vinj1n acmag = 0
alter vinj3 acmag = 0
alter iinj1n acmag = 1
alter iinj3 acmag = 1
ac dec 50 10 10g
let t_cn = -(2*(ac3.iv1n*v(fb1n) - ac3.vv1n*i(vinj1n)) + ac3.vv1n + i(vinj1n))
let t_cn = t_cn/(-t_cn-1)
let t_dacn = -(2*(ac3.iv3*v(fb3) - ac3.vv3*i(vinj3)) + ac3.vv3 + i(vinj3))
let t_dacn = t_dacn/(-t_dacn-1)
alter iinj1n acmag = 0
alter iinj3 acmag = 0
let t_c = ac2.t_c
let t_dac = ac2.t_dac

* read each loop
let pm_deg = 360
let gm_db = 1000
foreach k c cn dac dacn
  let tdb = db(t_$k)
  let tph = 180/pi*cph(t_$k)
  meas ac a0_db_$k find tdb at=10
  meas ac ugf_$k when tdb=0 fall=1
  meas ac phu_$k find tph when tdb=0 fall=1
  meas ac f180_$k when tph=-180 fall=1
  meas ac tdb180_$k find tdb when tph=-180 fall=1
  let ugf_mhz_$k = ugf_$k/1e6
  let pm_deg_$k = 180+phu_$k
  let gm_db_$k = -tdb180_$k
  let f180_mhz_$k = f180_$k/1e6
  foreach name a0_db ugf_mhz pm_deg gm_db f180_mhz
    let x = {$name}_$k
    echo "{$name}_$k = $&x"
  end
  if pm_deg_$k < pm_deg
    let pm_deg = pm_deg_$k
    let ugf_mhz = ugf_mhz_$k
  end
  if gm_db_$k < gm_db
    let gm_db = gm_db_$k
  end
end
let a0_db = a0_db_c
echo "a0_db = $&a0_db"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"

* kick at 2 us, from the running state
tran 0.2n 2.46u 0 1n
meas tran v_pre find v(out1) at=1.99u
meas tran v_450 find v(out1) at=2.451u
meas tran v_min min v(out1) from=2.05u to=2.45u
let kick_err_uv = (v_450-v_pre)*1e6
let kick_ring_uv = (v_pre-v_min)*1e6
echo "kick_err_uv = $&kick_err_uv"
echo "kick_ring_uv = $&kick_ring_uv"
.endc
.end
