* refbuf bench: one ref_buf cell (schematic netlist) at the corner signoff supplies; ideal PTAT IBIAS, 4 pF on OUT.
* The feedback OUT -> inverting input is inside the cell, so the loop is opened with a copy of the OTA:
* x2 is the same cell whose IN follows its own OUT at AC (unity VCVS through 1 F) and is held at 0.75 V at
* DC (1 GH to the input source). Its differential input is then zero at every frequency, so a 1 A AC current
* into OUT2 reads the open-loop output impedance Zol; the same current into x1 (IN at AC ground) reads the
* closed-loop Zcl = Zol/(1+T). Loop gain T = Zol/Zcl - 1 -> a0_db (10 Hz), ugf_mhz, pm_deg = 180 + phase(T).
* Caveat: with IN2 following OUT2 the input pair's gate capacitance (OUT -> M2 gate -> tail -> M1 gate -> IN,
* 2 x 5000 um2 of gate) is bootstrapped, so Zol lacks it: T reads high above ~1 MHz and pm_deg high. The
* direct stability figure is kick_ring_uv: the largest swing below the pre-kick level 50-450 ns after the kick.
* gm_us = 1/|Zcl| at 10 kHz (Zcl = 1/gm where T >> 1).  vos_sys_uv = OUT - IN at IN = 0.75 V (op);
* out_err_045_uv, out_err_095_uv the same at IN = 0.45 and 0.95 V.  kick_err_uv: 40 fC into OUT in 1 ns
* (10 mV on 4 pF, DR-10), OUT - (OUT before the kick) 450 ns after it (transient).  pd_na: VDDA current
* 8 us after PDB_HV falls, from the same transient, with IBIAS still forced (worst case).  ivdda_ua: VDDA
* current of x1 (op).  Transistors: the ref_buf cell only. No logic.

* ---- Include: none (signoff adds models and cells)

* ---- Options
* a 5 uV error on a 0.75 V node: tolerances well below it (the 1 ns step limit also holds it)
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---- Parameters
* mid-range input (VREF CM), where the systematic offset is read
.param vin_mid=0.75
* low end of the reference range (DR-17); .csparam so the control block can alter to it
.csparam vin_lo=0.45
* high end of the reference range (DR-17)
.csparam vin_hi=0.95
* decoupling capacitor on OUT (architecture 4)
.param cdec=4p
* kick: 10 mV on cdec, as a 1 ns current pulse
.param qkick={10m*cdec}
.param tkick=2u

* ---- Force
vdda1 vdda1 0 {vdd_hv}
vdda2 vdda2 0 {vdd_hv}
vss vss 0 0
* IBIAS: 2.5 uA at 27 C, PTAT, sourced into the pin
bib1 vss ibias1 i=2.5u*(temper+273.15)/300.15
bib2 vss ibias2 i=2.5u*(temper+273.15)/300.15
* PDB_HV: high, then low at 4 us for the power-down reading
vpdb pdb vss pwl(0 {vdd_hv} 4u {vdd_hv} 4.01u 0)
vpdb2 pdb2 vss {vdd_hv}
vin in vss dc {vin_mid}
* x1 output: the decoupling cap, the kick pulse and the 1 A AC probe current
c1 out vss {cdec}
ikick vss out dc 0 ac 1 pwl(0 0 {tkick} 0 {tkick+0.1n} {qkick/1n} {tkick+1n} {qkick/1n} {tkick+1.1n} 0)
* x2 (loop opened): IN2 follows OUT2 at AC, held at the input source at DC
c2 out2 vss {cdec}
iac2 vss out2 dc 0 ac 1
lb in in2 1e9
cb in2 fb 1
efb fb vss out2 vss 1

* ---- DUT
x1 vdda1 vss in out ibias1 pdb ref_buf
x2 vdda2 vss in2 out2 ibias2 pdb2 ref_buf

* ---- Measures (in the control block below)

* ---- Probe
.save v(in) v(out) v(out2) i(vdda1)

* ---- Control
.control
op
let ivdda = -i(vdda1)*1e6
let vos = (v(out)-v(in))*1e6
echo "ivdda_ua = $&ivdda"
echo "vos_sys_uv = $&vos"
ac dec 50 10 1g
let tl = v(out2)/v(out) - 1
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac a0_db find tdb at=10
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac zcl find vm(out) at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180+phu
let gm_us = 1/zcl*1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_us = $&gm_us"
tran 0.2n 12u 0 1n
meas tran v_pre find v(out) at=1.99u
meas tran v_450 find v(out) at=2.451u
meas tran v_min min v(out) from=2.05u to=2.45u
meas tran i_pd avg i(vdda1) from=11u to=12u
let kick_err_uv = (v_450-v_pre)*1e6
let kick_ring_uv = (v_pre-v_min)*1e6
let pd_na = abs(i_pd)*1e9
echo "kick_err_uv = $&kick_err_uv"
echo "kick_ring_uv = $&kick_ring_uv"
echo "pd_na = $&pd_na"
alter vin dc = $&vin_lo
op
let e045 = (v(out)-v(in))*1e6
echo "out_err_045_uv = $&e045"
alter vin dc = $&vin_hi
op
let e095 = (v(out)-v(in))*1e6
echo "out_err_095_uv = $&e095"
.endc
.end
