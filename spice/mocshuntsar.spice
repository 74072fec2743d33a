* mocshuntsar top level

* ---- connect the analog leaves, the logic's nets as ports
.subckt mocshuntsar_analog VDDA VDDD VSS INP INN PD SMP_T SMP_B LATCH
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 CMP
* 0 V sources in each supply branch: ammeters for the power and power-down benches (DR-8)
vals  VDDA VDDA_LS   0
vabs  VDDA VDDA_BIAS 0
vabp  VDDA VDDA_BUFP 0
vabn  VDDA VDDA_BUFN 0
vapr  VDDA VDDA_PRE  0
vdls  VDDD VDDD_LS   0
vddc  VDDD VDDD_DAC  0
vdlt  VDDD VDDD_LAT  0
* PD to the VDDA domain; without VDDD it reads PD = 1, and if VDDD goes while converting, the bias's
* trip current (gate line PG) flips it to PD = 1
xls   VDDA_LS VDDD_LS VSS PD PD_HV PDB_HV PG ls_up
* PTAT bias loop with its start-up; 1:4 outputs into the core, PTAT bias currents, its gate line PG
xbias VDDA_BIAS VSS PD_HV PDB_HV VP VN IB_BUFP IB_BUFN IB_PRE PG ptat_bias
* the nine npn13G2: VP - VN = dVBE, with its TC correction
xcore VP VN VSS ptat_core
* 0.2 pF (11.5 x 11.5 um MIM) on each core node, which has 1.6 fF (VP) and 10 fF (VN) of its own. The
* drift bench's mismatch samples 1, 4 and 7 stopped in Q1 ('timestep too small') 10-30 ns after clock
* edges, when the trial kicks reach the core through the buffer's input pair (some 20 pF of gate; VP
* moved 0.15 mV); not self-heating (it stopped with self-heating off too). Private reruns of sample 1
* (-40 C) and sample 4 (85 C), and typ's start-up, went through with these caps. Tried and not kept:
* 1 pF (typ stopped at 0.37 us of its supply ramp) and 8 kOhm in series with the buffer's input (the
* cases ran, but VREF settled 10.9 us after release at slow instead of 3.7). The reference is not moved:
* wake at slow with them, 3.7 us, the same as without
xcvp VP VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcvn VN VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
* one unity-gain buffer for each reference node, its feedback input FB on its own output
xbufp VDDA_BUFP VSS VP VREFP VREFP IB_BUFP PDB_HV ref_buf
xbufn VDDA_BUFN VSS VN VREFN VREFN IB_BUFN PDB_HV ref_buf
* C_dec about 4 pF on each reference (DR-10: with gm >= 100 uS, tau <= 40 ns); 51.6 x 51.6 um MIM
xcdp VREFP VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1
xcdn VREFN VSS cap_cmim w=51.6e-6 l=51.6e-6 m=1
* the differential binary DAC with bottom-plate sampling
xdac INP INN VREFP VREFN TOPP TOPN SMP_T SMP_B
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDDD_DAC VSS cdac
* preamplifier (gain about 9, its offset stored on series caps while SMP_T = 1) and StrongARM latch:
* CMP = 1 when TOPP > TOPN. The preamp takes PD_HV, not SMP_T alone, for its switch level shifter,
* because SMP_T is 0 V without VDDD (CR-1)
xpre VDDA_PRE VSS TOPP TOPN OUTP OUTN IB_PRE SMP_T PD_HV preamp
xlat VDDD_LAT VSS OUTP OUTN LATCH CMP CMPB latch
.ends mocshuntsar_analog

* ---- add the logic as the kit's cells (benches typ and pd)
.subckt mocshuntsar VDDA VDDD VSS INP INN CLK PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY
xana VDDA VDDD VSS INP INN PD SMP_T SMP_B LATCH
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 CMP mocshuntsar_analog
* clock input: the pin sees the bench's 1 kOhm and 1 pF; two kit buffers square the edge
* The second is a buf_1: the logic's CLK net has four loads and no tree, and a buf_4 toggling in
* power-down drew about 33 nA more (fast, 85 C).
xck1 CLK1 CLK VDDD VSS sg13g2_buf_1
xck2 CLKI CLK1 VDDD VSS sg13g2_buf_1
xlog CLKI PD CMP SMP_T SMP_B LATCH
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDDD VSS sar_ctrl
.ends mocshuntsar

* ---- add the same RTL in d_cosim (the other system benches)
.subckt mocshuntsar_rtl VDDA VDDD VSS INP INN CLK PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY
xana VDDA VDDD VSS INP INN PD SMP_T SMP_B LATCH
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 CMP mocshuntsar_analog
* the pins into the logic: thresholds at 40% and 60% of VDDD
ain [CLK PD CMP] [dclk dpd dcmp] rtl_in
.model rtl_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
alog [dclk dpd dcmp] [ddrdy dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dlatch dsmpb dsmpt] null rtl_logic
.model rtl_logic d_cosim simulation="$ROOT/build/logic/sar_ctrl_cosim.so"
* BN = ~BP, as in sar_ctrl (made here: the d_cosim vector stays within 32 bits)
ainv9 dp9 dn9 rtl_inv
ainv8 dp8 dn8 rtl_inv
ainv7 dp7 dn7 rtl_inv
ainv6 dp6 dn6 rtl_inv
ainv5 dp5 dn5 rtl_inv
ainv4 dp4 dn4 rtl_inv
ainv3 dp3 dn3 rtl_inv
ainv2 dp2 dn2 rtl_inv
ainv1 dp1 dn1 rtl_inv
ainv0 dp0 dn0 rtl_inv
.model rtl_inv d_inverter(rise_delay=10p fall_delay=10p)
* the logic's outputs as VDDD-level edges of 1 ns (XSPICE defaults to 1 ns; set here on purpose)
aout [ddrdy dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dlatch dsmpb dsmpt] [DRDY DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BP9 BP8 BP7 BP6 BP5 BP4
+ BP3 BP2 BP1 BP0 LATCH SMP_B SMP_T] rtl_out
.model rtl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.ends mocshuntsar_rtl
