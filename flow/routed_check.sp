* routed sar_ctrl as kit cells

* ---- Include ----
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/logic/sar_ctrl_routed.spice

* ---- Options ----
* the project's: gear integration with a tight reltol, against 'timestep too small' in MOS runs
.options method=gear reltol=1e-4 gmin=1e-11

* ---- Force ----
vddd VDDD 0 1.2
vpd pdsrc 0 pwl(0 1.2 1.2u 1.2 1.21u 0)
vclk clksrc 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)
vcmp cmpsrc 0 0

* ---- Drive the pins as the top level does ----
rclk clksrc CLK 1k
cclk CLK 0 1p
xck1 CLK1 CLK VDDD 0 sg13g2_buf_1
xck2 CLKI CLK1 VDDD 0 sg13g2_buf_1
rpd pdsrc PD 1k
cpd PD 0 1p
rcmp cmpsrc CMP 1k

* ---- Routed logic, each output loaded ----
xlog CLKI PD CMP SMP_T SMP_B LATCH
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DRDY VDDD 0 sar_ctrl
.param cload=50f
cl1 SMP_T 0 {cload}
cl2 SMP_B 0 {cload}
cl3 LATCH 0 {cload}
cl4 DRDY 0 {cload}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
save DRDY D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
tran 2n 23u

* read the first code in the middle of DRDY's pulse
meas tran t_drdy when v(DRDY)=0.6 rise=1
let t_read = t_drdy + 0.5u
let code = 0
let bit = 512
foreach node D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
  meas tran level find v($node) at=$&t_read
  if level > 0.6
    let code = code + bit
  end
  let bit = bit / 2
end
let t_drdy_us = t_drdy * 1e6
echo "code = $&code"
echo "t_drdy_us = $&t_drdy_us"
quit
.endc
.end
