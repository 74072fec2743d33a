v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: StrongARM comparator, PMOS input pair on VDDD, reset (all internal nodes to VSS) while CLK = 0,} 0 -900 0 0 0.25 0.25 {}
T {evaluate while CLK = 1; NAND SR latch holds OUTP/OUTN through reset. OUTP = 1 when INP > INN.} 0 -870 0 0 0.25 0.25 {}
T {No static current in reset: the tail is off and every internal node, TAIL too, is at VSS. Inputs: the preamp's storage nodes at VB (0.27-0.42 V).} 0 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -730 0 0 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {CLK inverter: drives the tail and four reset gates (about 40 fF) with edges under 100 ps} 60 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -570 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {CLK inverter NMOS} 60 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -450 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -480 0 0 {name=l11 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -450 0 0 {name=l12 sig_type=std_logic lab=VDDD}
T {tail: a weak switch (4u/1u, gate at VSS in evaluation): 14-42 uA, so the pair integrates in weak inversion for 15-50 ns (noise over 1/(2 T_int)); it needs only 0.1-0.2 V, as the inputs sit at VB = 0.27-0.34 V} 60 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M1 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} -220 -300 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -330 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -180 -300 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {input pair 32u/0.5u: 0.6 mV sigma for the pair (a 16u/0.5u pair measured 0.85 mV); wide, so with the weak tail it works in weak inversion (gm/Id about 20): the least noise for the integrating capacitance} -140 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M2 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 180 -300 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -330 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=VDDD}
T {input pair, matched to M1} 260 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=M3 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -120 0 0 {name=l21 sig_type=std_logic lab=O1}
C {lab_pin.sym} -220 -150 0 0 {name=l22 sig_type=std_logic lab=O2}
C {lab_pin.sym} -180 -180 0 0 {name=l23 sig_type=std_logic lab=X1}
C {lab_pin.sym} -180 -150 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {cross-coupled PMOS 16u/0.5u: refers to the input divided by only about 2 (offset runs), so as large as the pair} -140 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M4 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l25 sig_type=std_logic lab=O2}
C {lab_pin.sym} 180 -150 0 0 {name=l26 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 -180 0 0 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 -150 0 0 {name=l28 sig_type=std_logic lab=VDDD}
T {cross-coupled PMOS, matched to M3} 260 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l29 sig_type=std_logic lab=O1}
C {lab_pin.sym} -220 0 0 0 {name=l30 sig_type=std_logic lab=O2}
C {lab_pin.sym} -180 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS 8u/2u: a 4u/1u pair measured 4.8 mV sigma, the largest part of the offset; 16 um2 halves it} -140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l33 sig_type=std_logic lab=O2}
C {lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, matched to M5} 260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} -620 -300 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -580 -270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset X1 to VSS while CLK = 0 (1u: 0.75 pF in a few ns)} -540 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 580 -300 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 -270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {reset X2} 660 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -150 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -180 0 0 {name=l45 sig_type=std_logic lab=O1}
C {lab_pin.sym} -620 -150 0 0 {name=l46 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -580 -120 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -150 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {reset O1} -540 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l49 sig_type=std_logic lab=O2}
C {lab_pin.sym} 580 -150 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 -120 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -150 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {reset O2} 660 -160 0 0 0.15 0.15 {}
T {O2 rises first when INP > INN (M2 has the larger Vsg); three inverters make SB = NOT O2, RB = NOT O1.} 0 120 0 0 0.2 0.2 {}
T {Three stages, the first minimum size: the NAND latch loads SB/RB differently in each held state, and through} 0 150 0 0 0.2 0.2 {}
T {one inverter that kicked back into O1/O2 (about 20 uV of anti-hysteresis, 10 uV decided wrong). See failures.} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 250 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 280 0 0 {name=l53 sig_type=std_logic lab=R1}
C {lab_pin.sym} -620 250 0 0 {name=l54 sig_type=std_logic lab=O1}
C {lab_pin.sym} -580 220 0 0 {name=l55 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -580 250 0 0 {name=l56 sig_type=std_logic lab=VDDD}
T {first stage minimum: small, state-independent load on O1} -540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 350 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 320 0 0 {name=l57 sig_type=std_logic lab=R1}
C {lab_pin.sym} -620 350 0 0 {name=l58 sig_type=std_logic lab=O1}
C {lab_pin.sym} -580 380 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {first stage NMOS, minimum} -540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 280 0 0 {name=l61 sig_type=std_logic lab=R2}
C {lab_pin.sym} -420 250 0 0 {name=l62 sig_type=std_logic lab=R1}
C {lab_pin.sym} -380 220 0 0 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -380 250 0 0 {name=l64 sig_type=std_logic lab=VDDD}
T {second stage, minimum} -340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 350 0 0 {name=MI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 0 {name=l65 sig_type=std_logic lab=R2}
C {lab_pin.sym} -420 350 0 0 {name=l66 sig_type=std_logic lab=R1}
C {lab_pin.sym} -380 380 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 350 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {second stage NMOS} -340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 250 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 280 0 0 {name=l69 sig_type=std_logic lab=RB}
C {lab_pin.sym} -220 250 0 0 {name=l70 sig_type=std_logic lab=R2}
C {lab_pin.sym} -180 220 0 0 {name=l71 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -180 250 0 0 {name=l72 sig_type=std_logic lab=VDDD}
T {third stage drives the NAND inputs} -140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 350 0 0 {name=MI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 320 0 0 {name=l73 sig_type=std_logic lab=RB}
C {lab_pin.sym} -220 350 0 0 {name=l74 sig_type=std_logic lab=R2}
C {lab_pin.sym} -180 380 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 350 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {third stage NMOS} -140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l77 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 250 0 0 {name=l78 sig_type=std_logic lab=O2}
C {lab_pin.sym} 620 220 0 0 {name=l79 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 250 0 0 {name=l80 sig_type=std_logic lab=VDDD}
T {mirror of MI1 on O2} 660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MI8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l81 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 350 0 0 {name=l82 sig_type=std_logic lab=O2}
C {lab_pin.sym} 620 380 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {mirror of MI2} 660 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MI9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l85 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 250 0 0 {name=l86 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 220 0 0 {name=l87 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 250 0 0 {name=l88 sig_type=std_logic lab=VDDD}
T {mirror of MI3} 460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MI10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l89 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 350 0 0 {name=l90 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 380 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {mirror of MI4} 460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MI11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 280 0 0 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 180 250 0 0 {name=l94 sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 220 0 0 {name=l95 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 250 0 0 {name=l96 sig_type=std_logic lab=VDDD}
T {mirror of MI5} 260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MI12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l97 sig_type=std_logic lab=SB}
C {lab_pin.sym} 180 350 0 0 {name=l98 sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 380 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {mirror of MI6} 260 340 0 0 0.15 0.15 {}
T {SR latch: OUTP = NAND(SB, OUTN), OUTN = NAND(RB, OUTP); SB = RB = 1 in reset holds the decision.} 0 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 600 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 630 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -420 600 0 0 {name=l102 sig_type=std_logic lab=SB}
C {lab_pin.sym} -380 570 0 0 {name=l103 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -380 600 0 0 {name=l104 sig_type=std_logic lab=VDDD}
T {NAND OUTP, minimum-ish sizes: the load is one logic input} -340 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 600 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 630 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -220 600 0 0 {name=l106 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -180 570 0 0 {name=l107 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -180 600 0 0 {name=l108 sig_type=std_logic lab=VDDD}
T {NAND OUTP} -140 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -220 700 0 0 {name=l110 sig_type=std_logic lab=SB}
C {lab_pin.sym} -180 730 0 0 {name=l111 sig_type=std_logic lab=NP}
C {lab_pin.sym} -180 700 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {NAND OUTP series NMOS (2x for the stack)} -140 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=l113 sig_type=std_logic lab=NP}
C {lab_pin.sym} -220 800 0 0 {name=l114 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -180 830 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {NAND OUTP series NMOS} -140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l117 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 600 0 0 {name=l118 sig_type=std_logic lab=RB}
C {lab_pin.sym} 220 570 0 0 {name=l119 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 600 0 0 {name=l120 sig_type=std_logic lab=VDDD}
T {NAND OUTN} 260 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 600 0 0 {name=l122 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 570 0 0 {name=l123 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 600 0 0 {name=l124 sig_type=std_logic lab=VDDD}
T {NAND OUTN} 460 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 700 0 0 {name=l126 sig_type=std_logic lab=RB}
C {lab_pin.sym} 220 730 0 0 {name=l127 sig_type=std_logic lab=NN}
C {lab_pin.sym} 220 700 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {NAND OUTN series NMOS} 260 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l129 sig_type=std_logic lab=NN}
C {lab_pin.sym} 180 800 0 0 {name=l130 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 830 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {NAND OUTN series NMOS} 260 790 0 0 0.15 0.15 {}
C {iopin.sym} -1000 -700 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -1000 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -620 0 0 {name=p3 lab=INP}
C {ipin.sym} -1000 -580 0 0 {name=p4 lab=INN}
C {ipin.sym} -1000 -540 0 0 {name=p5 lab=CLK}
C {opin.sym} -1000 -500 0 0 {name=p6 lab=OUTP}
C {opin.sym} -1000 -460 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CX1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=l201 sig_type=std_logic lab=X1}
C {lab_pin.sym} -400 -170 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {CX1: 0.73 pF MIM on the integrating node: the pair's noise is averaged over T_int = C V / I; v_n^2 ~ 2q (n UT)^2 / (C V), about 50-70 uV at the latch input at 85 C (8 uV through the preamp); 10 uV decided in 50 ns at slow} -360 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CX2 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l203 sig_type=std_logic lab=X2}
C {lab_pin.sym} 400 -170 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {CX2: matched to CX1 (MIM mismatch 0.05%: 30 uV at the latch input)} 440 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l205 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -1000 0 0 {name=l206 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -970 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {MR5: TAIL to VSS in reset. Floating, TAIL followed the lower input down slowly (subthreshold through the pair into the reset X nodes) and coupled through the pair's Cgs unequally into the two floating storage nodes (preamp_settle_hot); held at VSS the pair is off (Vsg about -0.3 V) and its gate charge is fixed. Costs the ramp of TAIL from VSS at each evaluation (a few ns)} 40 -1010 0 0 0.15 0.15 {}
