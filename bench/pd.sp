* pd bench

* ---- Include ----
.include spice/mocshuntsar.spice
.include build/logic/sar_ctrl_routed.spice

* ---- Options ----
* integration (gear), reltol and gmin: in the configuration's [spice] options, with their reasons

* ---- Parameters ----
* no current in the shunt; its low end at 0.1 V
.param ish=0 vcm=0.1 tck=1u

* ---- Force ----
vdda VDDA 0 pwl(0 0 1u {vdd_hv})
vddd VDDD 0 pwl(0 0 1u {vdd})
vpd PD 0 pwl(0 0 1u {vdd})
rsh INP INN 0.01
vcm INN 0 {vcm}

* ---- Drive the clock through the fixture's 1 kOhm and 1 pF
* CLK stays high from the supplies' ramp to 6 us, low from 6 to 9.5 us, and runs at 1 MHz from
* 9.5 us. The two sources in series replace the fixture's one pulse source, so that the three
* states share one ramp.
vclkh CLKS CLKR pwl(0 0 1u {vdd} 6u {vdd} {6u+1n} 0)
vclkr CLKR 0 pulse(0 {vdd} 9.5u 1n 1n {tck/2-1n} {tck})
rclk CLKS CLK 1k
cclk CLK 0 1p

* ---- DUT ----
xdut VDDA VDDD 0 INP INN CLK PD D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY mocshuntsar

* ---- Probe ----
.save i(vdda) i(vddd) i(v.xdut.xana.vals) i(v.xdut.xana.vabs) i(v.xdut.xana.vabp)
.save i(v.xdut.xana.vabn) i(v.xdut.xana.vapr) i(v.xdut.xana.vdls) i(v.xdut.xana.vddc)
.save i(v.xdut.xana.vdlt) v(xdut.xana.VP) v(CLK)
.save v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)

* ---- Control ----
.control

* PD = 1 from the start of both supplies' ramp. The states are read over 4-6 us (high), 7-9 us (low)
* and 11-14 us (running, three periods). The logic's leakage, nearly all of the current, settles
* within the ramp. At -40 C a longer run that read the same states over 15-20, 22-25 and 30-35 us gave
* 0.1-1.1% less (pd bench at fast, 2026-12-21): each supply was still settling by a fraction of a nA,
* so the short run errs high. pd_current_ua is the worst state at the corner's own temperature, the
* header's .temp.

* Run the corner's temperature only
* A run costs about 3.3 CPU-minutes at fast. The list takes -40 27 85 for a study of all three (the
* figures are then named by temperature); at fast 85 C was the worst by far (README).
set corner_temp = $temp
set temperatures = ( $corner_temp )
set pd_worst = 0
set corner_runs = 0
set t_min = 1e9

foreach tc $temperatures
  set tag = $tc
  if $tc = -40
    set tag = m40
  end
  option temp=$tc
  tran 20n 14u uic
  set worst = 0

  foreach k 1 2 3
    * read the supplies in one state
    if $k = 1
      set state = high
      let t0 = 4u
      let t1 = 6u
    end
    if $k = 2
      set state = low
      let t0 = 7u
      let t1 = 9u
    end
    if $k = 3
      set state = run
      let t0 = 11u
      let t1 = 14u
    end
    meas tran ia avg i(vdda) from=$&t0 to=$&t1
    meas tran id avg i(vddd) from=$&t0 to=$&t1
    meas tran i_lsd avg i(v.xdut.xana.vdls) from=$&t0 to=$&t1
    meas tran i_dac avg i(v.xdut.xana.vddc) from=$&t0 to=$&t1
    meas tran i_lat avg i(v.xdut.xana.vdlt) from=$&t0 to=$&t1
    let total = -(ia + id)*1e6
    let vdda_ua = -ia*1e6
    let vddd_ua = -id*1e6
    let logic_ua = (-id - i_lsd - i_dac - i_lat)*1e6
    echo "pd_current_{$state}_{$tag}_ua = $&total"
    echo "pd_{$state}_{$tag}_vdda_ua = $&vdda_ua"
    echo "pd_{$state}_{$tag}_vddd_ua = $&vddd_ua"
    echo "pd_{$state}_{$tag}_logic_ua = $&logic_ua"
    if total > $worst
      set worst = "$&total"
    end

    * keep the corner's figures, and the blocks of its worst state
    if $tc = $corner_temp
      let corner_runs = $corner_runs + 1
      set corner_runs = "$&corner_runs"
      echo "pd_current_{$state}_ua = $&total"
      echo "pd_{$state}_vdda_ua = $&vdda_ua"
      echo "pd_{$state}_vddd_ua = $&vddd_ua"
      echo "pd_{$state}_logic_ua = $&logic_ua"
      if total > $pd_worst
        set pd_worst = "$&total"
        set pd_worst_state = $state
        meas tran i_ls avg i(v.xdut.xana.vals) from=$&t0 to=$&t1
        meas tran i_bias avg i(v.xdut.xana.vabs) from=$&t0 to=$&t1
        meas tran i_bufp avg i(v.xdut.xana.vabp) from=$&t0 to=$&t1
        meas tran i_bufn avg i(v.xdut.xana.vabn) from=$&t0 to=$&t1
        meas tran i_pre avg i(v.xdut.xana.vapr) from=$&t0 to=$&t1
        meas tran vp find v(xdut.xana.VP) at=$&t0
        let x = i_ls*1e9
        set ls_up_na = "$&x"
        let x = i_bias*1e9
        set ptat_bias_na = "$&x"
        let x = i_bufp*1e9
        set ref_buf_p_na = "$&x"
        let x = i_bufn*1e9
        set ref_buf_n_na = "$&x"
        let x = i_pre*1e9
        set preamp_na = "$&x"
        let x = i_lsd*1e9
        set ls_up_vddd_na = "$&x"
        let x = i_dac*1e9
        set cdac_na = "$&x"
        let x = i_lat*1e9
        set latch_na = "$&x"
        let x = logic_ua*1e3
        set logic_na = "$&x"
        set vp_v = "$&vp"
      end
    end
  end
  echo "pd_current_{$tag}_ua = $worst"

  * check the run's end and the running clock at the pin
  meas tran clk_swing pp v(CLK) from=11u to=14u
  echo "pd_clk_swing_{$tag}_v = $&clk_swing"
  if $tc = $corner_temp
    echo "pd_clk_swing_v = $&clk_swing"
  end

  * check that DOUT and DRDY stay low in every state
  set out_max = 0
  foreach pin DRDY D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
    meas tran pin_max max v($pin) from=2u to=14u
    if pin_max > $out_max
      set out_max = "$&pin_max"
    end
  end
  echo "pd_outputs_max_{$tag}_v = $out_max"
  if $tc = $corner_temp
    echo "pd_outputs_max_v = $out_max"
  end
  let x = time[length(time)-1]*1e6
  echo "t_end_{$tag}_us = $&x"
  if x < $t_min
    set t_min = "$&x"
  end
end

* print the judged figure and the worst state's blocks
* Without the three states at the corner's temperature there is no figure, so that its row fails.
if $corner_runs = 3
  echo "pd: the worst clock state at $corner_temp C is $pd_worst_state"
  echo "pd_current_ua = $pd_worst"
else
  echo "pd: $corner_runs states read at the corner's $corner_temp C, 3 needed: no pd_current_ua"
end
echo "ls_up_na = $ls_up_na"
echo "ptat_bias_na = $ptat_bias_na"
echo "ref_buf_p_na = $ref_buf_p_na"
echo "ref_buf_n_na = $ref_buf_n_na"
echo "preamp_na = $preamp_na"
echo "ls_up_vddd_na = $ls_up_vddd_na"
echo "cdac_na = $cdac_na"
echo "latch_na = $latch_na"
echo "logic_na = $logic_na"
echo "vp_v = $vp_v"
echo "t_end_us = $t_min"
.endc
.end
