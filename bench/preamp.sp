* preamp bench: one preamp cell (schematic netlist) at the corner signoff supplies; ideal PTAT IBIAS and inputs.
* Prints gain (small-signal A = d(OUTP-OUTN)/d(INP-INN), AC at 1 kHz), out_cm_v (output CM, zero input),
* f3db_mhz and tau_ns = 1/(2 pi f3db) (AC), noise_uv (input-referred .noise: total output noise from 1 kHz to
* 10 GHz divided by the gain), ivdda_ua (VDDA current incl. the 5 uA IBIAS leg), settle_err_uv (input-referred
* distance from the final value 450 ns after a -100 mV -> 0 step on INP-INN: the pair fully switched, a full
* output swing) and vsd_min_v (smaller pair Vsd at input CM 0.3 V, zero input: DR-9 wants it read at fast).
* Sparse solver for .noise (KLU breaks it). Transistors: the preamp cell only. No logic.

* ---- Include: none (signoff adds models and cells)

* ---- Options
* sparse LU: KLU breaks .noise (tool notes)
.options sparse

* ---- Parameters
* input CM of the DAC top plates in mid-conversion (architecture 4: 0.36-0.72 V)
.param vcm=0.5
* low input CM for the DR-9 saturation check (.csparam: the control block reads it)
.csparam vcm_lo=0.3
* step start: -100 mV drives the pair fully to one side (full output swing)
.param vstep=-0.1

* ---- Force
vdda vdda 0 {vdd_hv}
vss vss 0 0
* IBIAS: 5 uA at 27 C, PTAT (scaled with T/300.15), sunk out of the pin by the (ideal) bias block
bib ibias vss i=5u*(temper+273.15)/300.15
* input: INP = vcm + vd/2, INN = vcm - vd/2
vcmsrc cm vss dc {vcm}
vdiff d vss dc 0 ac 1 pwl(0 {vstep} 1u {vstep} 1.001u 0)
einp inp cm d vss 0.5
einn inn cm d vss -0.5

* ---- DUT
x1 vdda vss inp inn outp outn ibias preamp

* ---- Measures (in the control block below)

* ---- Probe
.save v(outp) v(outn) v(x1.tail) i(vdda)

* ---- Control
.control
op
let out_cm = (v(outp)+v(outn))/2
let ivdda = -i(vdda)*1e6
echo "out_cm_v = $&out_cm"
echo "ivdda_ua = $&ivdda"
ac dec 50 1k 10g
let gd = v(outp)-v(outn)
meas ac gain find vm(gd) at=1k
let g3 = gain/sqrt(2)
meas ac f3 when vm(gd)=g3
let f3db_mhz = f3/1e6
let tau_ns = 1e9/(2*pi*f3)
echo "gain = $&gain"
echo "f3db_mhz = $&f3db_mhz"
echo "tau_ns = $&tau_ns"
* .noise needs its totals in the save list, and ngspice takes them only from a save command
save v(outp) v(outn) v(x1.tail) i(vdda) onoise_spectrum onoise_total inoise_total
noise v(outp,outn) vdiff dec 50 1k 10g
let noise_uv = onoise_total/ac1.gain*1e6
echo "noise_uv = $&noise_uv"
setplot ac1
tran 0.5n 3u 0 2n
let vod = v(outp)-v(outn)
meas tran vo_450 find vod at=1.451u
meas tran vo_end find vod at=3u
let settle_err_uv = abs(vo_450-vo_end)/ac1.gain*1e6
echo "settle_err_uv = $&settle_err_uv"
alter vcmsrc dc = $&vcm_lo
op
let vsd1 = v(x1.tail)-v(outn)
let vsd2 = v(x1.tail)-v(outp)
let vsd_min = min(vsd1,vsd2)
echo "vsd_min_v = $&vsd_min"
.endc
.end
