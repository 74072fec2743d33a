v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_up: VDDD to VDDA level shifter for PD, zero static current, reads PD = 1 with VDDD at 0} 0 -320 0 0 0.3 0.3 {}
T {Cross-coupled hv level shifter: MN1 (gate IN) and MN2 (gate INB, from a VDDD inverter) against long,} 0 -280 0 0 0.2 0.2 {}
T {weak hv PMOS loads MP1/MP2; OUT = IN and OUTB = not IN at VDDA level through hv inverters; no static} 0 -264 0 0 0.2 0.2 {}
T {current in either state. VDDD at 0 (DR-12): IN = INB = 0, both pull-downs off; CXO/CXB make a VDDA} 0 -248 0 0 0.2 0.2 {}
T {ramp land in XO high, and MN1B holds it there: PD = 1. VDDD dropping later with PD = 0: MTRIP, a 1:60} 0 -232 0 0 0.2 0.2 {}
T {copy of the bias's PMOS unit (gate PG), feeds 45-70 nA into XO; MN2 sinks it while VDDD holds INB high,} 0 -216 0 0 0.2 0.2 {}
T {and once VDDD is gone it lifts XO, the latch flips to PD = 1, and PD_HV shuts the bias and so MTRIP: no} 0 -200 0 0 0.2 0.2 {}
T {current in power-down (PG at VDDA), 45-70 nA while converting. At fast, PD_HV rose 0.3 us after VDDD reached 0.} 0 -184 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=IN}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUTB}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {VDDD inverter: INB for the second pull-down} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {VDDD inverter pull-down} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {pull-down of XB (IN = 1): wide, its gate sees only} 740 50 0 0 0.15 0.15 {}
T {1.08 V against the weak PMOS} 740 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XO}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {pull-down of XO (IN = 0): as MN1} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=XO}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=XB}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
T {cross-coupled load, long: weaker than MN1/MN2} 1540 50 0 0 0.15 0.15 {}
T {with 1.08 V gate drive; longer than MP2 so a} 1540 64 0 0 0.15 0.15 {}
T {power-up from zero falls to XO high} 1540 78 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=XO}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {cross-coupled load, long: weaker than MN2} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1B l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=XO}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {keeps XB low while XO is high: with VDDD at 0} -60 350 0 0 0.15 0.15 {}
T {(IN and INB both 0) the latch holds PD = 1 (DR-12)} -60 364 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDDA}
T {output inverter: OUT = not XB = IN at VDDA level} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {output inverter pull-down} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=XO}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDDA}
T {output inverter: OUTB = not XO} 1140 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=XO}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {output inverter pull-down} 1540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CXO w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 2000 330 0 0 {name=l46 lab=XO}
T {CXO: 14 fF to VDDA, XO follows a VDDA ramp from zero} 1940 350 0 0 0.15 0.15 {}
T {(start toward PD = 1)} 1940 364 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CXB w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=XB}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=VSS}
T {CXB: 14 fF to VSS, XB lags the ramp} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MTRIP l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=XO}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=VDDA}
T {trip source: 0.5/30 um against the bias's 6/6 um unit (2.5 uA): 45 nA at typ, 70 nA at fast, far below MN2 (4/0.45 um on INB),} 2340 50 0 0 0.15 0.15 {}
T {enough to flip the latch within 0.3 us once VDDD is gone (collector, fast); long, so its gate adds only about 40 fF to PG} 2340 64 0 0 0.15 0.15 {}
