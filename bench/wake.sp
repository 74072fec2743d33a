* wake: PD release at +4 A; the time until the first code within 2 LSB of the expected code
* Logic: the RTL of sar_ctrl in ngspice's d_cosim (build/logic/sar_ctrl_cosim.so); every analog
* leaf as transistors. The macro sits in PD (every bias off) from the start; PD is released at 5 us
* and four conversions follow. Each DRDY's code goes to the record with its time, and the expected
* code is the ideal one from the same run's settled VREF and input (DR-6: codes are compared with
* the expected code, not with each other). bench/measure/wake.tcl prints the figures.

* ---- Include ----
.include spice/mocshuntsar.spice

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Parameters ----
* 1 us clock
.param tck=1u
* +4 A: the specification's wake-up case
.param ish=4
* the shunt's low end in the middle of its common-mode range
.param vcm=0.1
* PD released at 5 us, after the macro has sat in PD
.param tpd=5u

* ---- Force ----
.include bench/fixture.spice
ish SHN SHP {ish}
* PD = 1 from the start, through the supplies' ramp (the pin table's power-up rule)
vpd PD 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)

* ---- DUT ----
xdut VDDA VDDD 0 INP INN CLK PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY mocshuntsar_rtl

* ---- Probe ----
.save v(VDDD) v(INP) v(INN) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
.save v(xdut.xana.VREFP) v(xdut.xana.VREFN) v(xdut.xana.VP) v(xdut.xana.VN)

* ---- Control ----
.control
tran 20n 63u uic
let vdiff = v(INP) - v(INN)
let vrefw = v(xdut.xana.VREFP) - v(xdut.xana.VREFN)
let dvbew = v(xdut.xana.VP) - v(xdut.xana.VN)
echo "# wake record: release t_us; expect code; drdy t_us code" > wake.rec
echo "release 5" >> wake.rec
let vfin = v(VDDD)[length(v(VDDD))-1]
let h = 0.5*vfin
let hd = 0.75*vfin
* the expected code: the settled VREF and input over the last conversion
meas tran vin avg vdiff from=51u to=62.5u
meas tran vref avg vrefw from=51u to=62.5u
let want = 512 + 512*vin/vref
echo "expect $&want" >> wake.rec
let n = 2
let k = 1
while k le 4
  meas tran td when v(DRDY)=$&hd rise=$&k
  let tr = td + 200n
  meas tran b9 find v(D9) at=tr
  meas tran b8 find v(D8) at=tr
  meas tran b7 find v(D7) at=tr
  meas tran b6 find v(D6) at=tr
  meas tran b5 find v(D5) at=tr
  meas tran b4 find v(D4) at=tr
  meas tran b3 find v(D3) at=tr
  meas tran b2 find v(D2) at=tr
  meas tran b1 find v(D1) at=tr
  meas tran b0 find v(D0) at=tr
  let code = 512*(b9 gt h) + 256*(b8 gt h) + 128*(b7 gt h) + 64*(b6 gt h) + 32*(b5 gt h) + 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
  let tus = td*1e6
  echo "drdy $&tus $&code" >> wake.rec
  let n = n + 1
  let k = k + 1
end
echo "end $&n" >> wake.rec
let vref_mv = vref*1e3
meas tran dvbe avg dvbew from=51u to=62.5u
let dvbe_mv = dvbe*1e3
let tend = time[length(time)-1]*1e6
echo "expected_code = $&want"
echo "vref_mv = $&vref_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "t_end_us = $&tend"
.endc
.end
