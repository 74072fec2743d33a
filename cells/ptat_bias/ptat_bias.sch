v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_bias: self-biased npn13G2 dVBE/R loop, 2 x 2.5 uA PTAT at 27 C, outputs 1:4, start-up latch} 0 -416 0 0 0.3 0.3 {}
T {Loop: Qa (unit, diode) and eight Qb with R1 + R2 in their common emitter; the hv PMOS mirror (cascoded,} 0 -376 0 0 0.2 0.2 {}
T {low-voltage cascode, gate PC) forces equal currents: I = dVBE / (R1 + R2) = 2.5 uA at 27 C: PTAT over} 0 -360 0 0 0.2 0.2 {}
T {R1 + R2, whose TC is about -0.05 %/K (rppd +0.13, rhigh -0.24 %/K): 1.52 uA at slow, 3.88 uA at fast. Every npn13G2 collector is either diode-connected (Qa, QD) or behind an hv} 0 -344 0 0 0.2 0.2 {}
T {NMOS clamp whose gate NC = VGS + VBE (MND on QD), so it sits at ~VBE: < 1.05 V at 3.6 V in every state.} 0 -328 0 0 0.2 0.2 {}
T {Outputs: IC_P, IC_N 4 units (10 uA), IB_BUFP/N 1 unit (2.5 uA), all cascoded hv PMOS from VDDA;} 0 -312 0 0 0.2 0.2 {}
T {IB_PRE 8 npn units at QD's base (8 x 0.625 uA), clamped by MNCP. Own VDDA current 6.3 uA.} 0 -296 0 0 0.2 0.2 {}
T {Start-up: latch X/U. Loop off: X high, U low; MS1/MS1C pull PG and PC down. Loop on: NC rises, MS3} 0 -280 0 0 0.2 0.2 {}
T {pulls X low, MU lifts U, MS2 turns off: no current in the start-up once running. PD (PD_HV high,} 0 -264 0 0 0.2 0.2 {}
T {PDB_HV low): PG and PC to VDDA, NC and the npn bases to VSS, MS1B opens the injector, MXPU sets X high} 0 -248 0 0 0.2 0.2 {}
T {(the start state for the next release): no current in PD either (DR-8). CX/CU set the power-up state.} 0 -232 0 0 0.2 0.2 {}
T {CFP/CFN on IC_P/IC_N absorb the start-up's PC and PG swings (without them the core nodes were kicked to -0.7 V).} 0 -216 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PD_HV}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PDB_HV}
C {opin.sym} -300 160 0 0 {name=p5 lab=IC_P}
C {opin.sym} -300 200 0 0 {name=p6 lab=IC_N}
C {opin.sym} -300 240 0 0 {name=p7 lab=IB_BUFP}
C {opin.sym} -300 280 0 0 {name=p8 lab=IB_BUFN}
C {iopin.sym} -300 320 0 0 {name=p9 lab=IB_PRE}
C {opin.sym} -300 360 0 0 {name=p10 lab=PG}
T {PG: the PMOS units' gate line, out to ls_up's trip source (VDDA in PD)} -260 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {loop branch A (unit Qa): mirror unit: 2.5 uA, W/L = 1 (gm/ID 4.5: Vov ~0.45 V at typ, 0.31 V at ss,} -60 50 0 0 0.15 0.15 {}
T {-40 C > 0.3 V, DR-16); 6u x 6u: the residue spread over 10 samples} -60 64 0 0 0.15 0.15 {}
T {is set by the npn Is draws (8u x 8u: the same), and PG stays small} -60 78 0 0 0.15 0.15 {}
T {enough for a 1.1 us start at slow} -60 92 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=SA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=BA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=SA}
T {cascode: W 4u L 1u, short: small Cgd to the outputs; body to} 340 50 0 0 0.15 0.15 {}
T {source (no body effect, keeps the unit mirror VSD ~0.5 V)} 340 64 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=BA}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {Qa: unit npn, diode-connected:} 740 50 0 0 0.15 0.15 {}
T {its collector sits at VBE (<0.9 V), no cascode needed} 740 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=SB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDA}
T {loop branch B (8 Qb + R1): mirror unit: 2.5 uA, W/L = 1 (gm/ID 4.5: Vov ~0.45 V at typ, 0.31 V at ss,} 1140 50 0 0 0.15 0.15 {}
T {-40 C > 0.3 V, DR-16); 6u x 6u: the residue spread over 10 samples} 1140 64 0 0 0.15 0.15 {}
T {is set by the npn Is draws (8u x 8u: the same), and PG stays small} 1140 78 0 0 0.15 0.15 {}
T {enough for a 1.1 us start at slow} 1140 92 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPCB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=SB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=SB}
T {input cascode; its drain is the mirror gate PG} 1540 50 0 0 0.15 0.15 {}
T {(low-voltage cascode mirror)} 1540 64 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNCB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NC}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=CB}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {collector clamp of the 8 Qb: gate NC = VGS+VBE,} 1940 50 0 0 0.15 0.15 {}
T {same density as MND, so V(CB) ~ VBE < 0.9 V at 3.6 V} 1940 64 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=CB}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=BA}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=EB}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {Qb1: one of eight units (ratio 8),} -60 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} -60 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=CB}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=BA}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=EB}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {Qb2: one of eight units (ratio 8),} 340 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 340 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=CB}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=BA}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=EB}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {Qb3: one of eight units (ratio 8),} 740 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 740 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=CB}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=BA}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=EB}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {Qb4: one of eight units (ratio 8),} 1140 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 1140 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=CB}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=BA}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=EB}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {Qb5: one of eight units (ratio 8),} 1540 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 1540 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=CB}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=BA}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=EB}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {Qb6: one of eight units (ratio 8),} 1940 350 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 1940 364 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=CB}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=BA}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=EB}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {Qb7: one of eight units (ratio 8),} -60 650 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} -60 664 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=CB}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=BA}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=EB}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {Qb8: one of eight units (ratio 8),} 340 650 0 0 0.15 0.15 {}
T {own instance for its own mismatch draw} 340 664 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1 w=1u l=41.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l57 lab=EB}
C {lab_pin.sym} 800 630 0 0 {name=l58 lab=EM}
T {loop resistor, rppd half: dVBE/(R1+R2) = 54.7 mV / 21.9 k} 740 650 0 0 0.15 0.15 {}
T {= 2.5 uA at 27 C; R1 = R2 makes the TC correction} 740 664 0 0 0.15 0.15 {}
T {first-order blind to the rhigh/rppd sheet ratio} 740 678 0 0 0.15 0.15 {}
T {(see the ptat_core header)} 740 692 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R2 w=1u l=7.45u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l59 lab=EM}
C {lab_pin.sym} 1200 630 0 0 {name=l60 lab=VSS}
T {loop resistor, rhigh half: equal to R1 at 27 C} 1140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPR l=6u w=1.46u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1620 630 0 1 {name=l63 lab=SR}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=VDDA}
T {bias branch: quarter unit, 0.625 uA; W 1.46u, not 1.5u:} 1540 650 0 0 0.15 0.15 {}
T {the narrow device carries ~3 % over a quarter (IB_PRE 5.0 uA)} 1540 664 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPCR l=1u w=1.46u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=SR}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=PC}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=NC}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=SR}
T {its cascode, quarter width} 1940 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=NC}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=NC}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=BD}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=VSS}
T {NC = VGS + VBE: quarter of MNCB at quarter current} -60 950 0 0 0.15 0.15 {}
T {(same density), so the clamp puts collectors at ~VBE} -60 964 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 870 0 1 {name=l73 lab=BD}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=BD}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=VSS}
T {QD: diode, VBE for the NMOS cascode gate} 340 950 0 0 0.15 0.15 {}
T {and the base of the IB_PRE sinks} 340 964 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MPPC l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=PC}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=PC}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=VDDA}
T {cascode-gate diode: weak (W/L 1/24) so VSG ~1.8 V} 740 950 0 0 0.15 0.15 {}
T {leaves the unit mirror ~0.5 V of VSD} 740 964 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNCR l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 lab=PC}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=NC}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=CR}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=VSS}
T {clamp for QR collector (as MND)} 1140 950 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 870 0 1 {name=l85 lab=CR}
C {lab_pin.sym} 1580 900 0 0 {name=l86 lab=BD}
C {lab_pin.sym} 1620 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l88 lab=VSS}
T {QR: mirrors QD, sinks the cascode-bias current} 1540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MPOP l=6u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=PG}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=SOP}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=VDDA}
T {IC_P: 4 units (one device, ng=4, 4x W): 10 uA, ratio 1:4} 1940 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPCOP l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=SOP}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=PC}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=IC_P}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=SOP}
T {its cascode (4x W): output resistance for the} -60 1250 0 0 0.15 0.15 {}
T {core node; VP and VN differ by ~60 mV} -60 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPON l=6u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l98 lab=PG}
C {lab_pin.sym} 420 1230 0 1 {name=l99 lab=SON}
C {lab_pin.sym} 420 1200 0 1 {name=l100 lab=VDDA}
T {IC_N: 4 units (one device, ng=4, 4x W): 10 uA, ratio 1:4} 340 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPCON l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l101 lab=SON}
C {lab_pin.sym} 780 1200 0 0 {name=l102 lab=PC}
C {lab_pin.sym} 820 1230 0 1 {name=l103 lab=IC_N}
C {lab_pin.sym} 820 1200 0 1 {name=l104 lab=SON}
T {its cascode (4x W): output resistance for the} 740 1250 0 0 0.15 0.15 {}
T {core node; VP and VN differ by ~60 mV} 740 1264 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CFP w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l105 lab=IC_P}
C {lab_pin.sym} 1200 1230 0 0 {name=l106 lab=VSS}
T {CFP: ~0.5 pF on IC_P: the start-up swings PC and PG by ~3 V in} 1140 1250 0 0 0.15 0.15 {}
T {~20 ns; through the cascode Cgd that kicked the core} 1140 1264 0 0 0.15 0.15 {}
T {node to -0.7 V (collector-substrate on) without it} 1140 1278 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CFN w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l107 lab=IC_N}
C {lab_pin.sym} 1600 1230 0 0 {name=l108 lab=VSS}
T {CFN: ~0.5 pF on IC_N: the start-up swings PC and PG by ~3 V in} 1540 1250 0 0 0.15 0.15 {}
T {~20 ns; through the cascode Cgd that kicked the core} 1540 1264 0 0 0.15 0.15 {}
T {node to -0.7 V (collector-substrate on) without it} 1540 1278 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPOBP l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=PG}
C {lab_pin.sym} 2020 1230 0 1 {name=l111 lab=SOBP}
C {lab_pin.sym} 2020 1200 0 1 {name=l112 lab=VDDA}
T {IB_BUFP: one unit, 2.5 uA sourced} 1940 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPCOBP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l113 lab=SOBP}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=PC}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=IB_BUFP}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=SOBP}
T {its cascode} -60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MPOBN l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 420 1530 0 1 {name=l119 lab=SOBN}
C {lab_pin.sym} 420 1500 0 1 {name=l120 lab=VDDA}
T {IB_BUFN: one unit, 2.5 uA sourced} 340 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPCOBN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l121 lab=SOBN}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=PC}
C {lab_pin.sym} 820 1530 0 1 {name=l123 lab=IB_BUFN}
C {lab_pin.sym} 820 1500 0 1 {name=l124 lab=SOBN}
T {its cascode} 740 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 1 {name=l125 lab=CP}
C {lab_pin.sym} 1180 1500 0 0 {name=l126 lab=BD}
C {lab_pin.sym} 1220 1530 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l128 lab=VSS}
T {QP1: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 1140 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 1500 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1470 0 1 {name=l129 lab=CP}
C {lab_pin.sym} 1580 1500 0 0 {name=l130 lab=BD}
C {lab_pin.sym} 1620 1530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l132 lab=VSS}
T {QP2: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 1540 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1470 0 1 {name=l133 lab=CP}
C {lab_pin.sym} 1980 1500 0 0 {name=l134 lab=BD}
C {lab_pin.sym} 2020 1530 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l136 lab=VSS}
T {QP3: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 1940 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 1 {name=l137 lab=CP}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=BD}
C {lab_pin.sym} 20 1830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l140 lab=VSS}
T {QP4: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} -60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1770 0 1 {name=l141 lab=CP}
C {lab_pin.sym} 380 1800 0 0 {name=l142 lab=BD}
C {lab_pin.sym} 420 1830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l144 lab=VSS}
T {QP5: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 340 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1770 0 1 {name=l145 lab=CP}
C {lab_pin.sym} 780 1800 0 0 {name=l146 lab=BD}
C {lab_pin.sym} 820 1830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l148 lab=VSS}
T {QP6: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 740 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l149 lab=CP}
C {lab_pin.sym} 1180 1800 0 0 {name=l150 lab=BD}
C {lab_pin.sym} 1220 1830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l152 lab=VSS}
T {QP7: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 1140 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 1800 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1770 0 1 {name=l153 lab=CP}
C {lab_pin.sym} 1580 1800 0 0 {name=l154 lab=BD}
C {lab_pin.sym} 1620 1830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l156 lab=VSS}
T {QP8: 8 x 0.625 uA = 5 uA sunk for IB_PRE (PTAT)} 1540 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNCP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l157 lab=IB_PRE}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=NC}
C {lab_pin.sym} 2020 1830 0 1 {name=l159 lab=CP}
C {lab_pin.sym} 2020 1800 0 1 {name=l160 lab=VSS}
T {IB_PRE clamp: its collectors stay ~VBE while the} 1940 1850 0 0 0.15 0.15 {}
T {pin sits at VDDA-1 V} 1940 1864 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l161 lab=PG}
C {lab_pin.sym} -20 2100 0 0 {name=l162 lab=X}
C {lab_pin.sym} 20 2130 0 1 {name=l163 lab=S1}
C {lab_pin.sym} 20 2100 0 1 {name=l164 lab=VSS}
T {start-up injector: pulls PG down while X is high} -60 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MS1C l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l165 lab=PC}
C {lab_pin.sym} 380 2100 0 0 {name=l166 lab=X}
C {lab_pin.sym} 420 2130 0 1 {name=l167 lab=S1}
C {lab_pin.sym} 420 2100 0 1 {name=l168 lab=VSS}
T {and pulls PC down (the cascode gate needs the loop} 340 2150 0 0 0.15 0.15 {}
T {running first: QR sinks its diode current); weak, so} 340 2164 0 0 0.15 0.15 {}
T {PC falls slowly and its cascodes do not kick VP, VN} 340 2178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MS1B l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l169 lab=S1}
C {lab_pin.sym} 780 2100 0 0 {name=l170 lab=PDB_HV}
C {lab_pin.sym} 820 2130 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l172 lab=VSS}
T {opens the injector in PD (DR-8)} 740 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 1180 2100 0 0 {name=l174 lab=U}
C {lab_pin.sym} 1220 2130 0 1 {name=l175 lab=X}
C {lab_pin.sym} 1220 2100 0 1 {name=l176 lab=VDDA}
T {weak pull-up of X: MS3 must overpower it} 1140 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l177 lab=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l178 lab=NC}
C {lab_pin.sym} 1620 2130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l180 lab=VSS}
T {senses the running loop (NC ~1.5 V) and pulls X low} 1540 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2100 0 0 {name=MU l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 1980 2100 0 0 {name=l182 lab=PG}
C {lab_pin.sym} 2020 2130 0 1 {name=l183 lab=U}
C {lab_pin.sym} 2020 2100 0 1 {name=l184 lab=VDDA}
T {quarter unit from PG: lifts U once the loop runs,} 1940 2150 0 0 0.15 0.15 {}
T {which turns MS2 off (zero current running)} 1940 2164 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MUD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l185 lab=U}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=X}
C {lab_pin.sym} 20 2430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l188 lab=VSS}
T {holds U low while X is high (start state)} -60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CX w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 400 2430 0 0 {name=l190 lab=X}
T {CX: 14 fF, X follows a VDDA ramp: power-up} 340 2450 0 0 0.15 0.15 {}
T {lands in the start state} 340 2464 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=CU w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l191 lab=U}
C {lab_pin.sym} 800 2430 0 0 {name=l192 lab=VSS}
T {CU: 14 fF, U stays low during the ramp} 740 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MXPU l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 1180 2400 0 0 {name=l194 lab=PDB_HV}
C {lab_pin.sym} 1220 2430 0 1 {name=l195 lab=X}
C {lab_pin.sym} 1220 2400 0 1 {name=l196 lab=VDDA}
T {PD sets the latch to its start state} 1140 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 1580 2400 0 0 {name=l198 lab=PDB_HV}
C {lab_pin.sym} 1620 2430 0 1 {name=l199 lab=PG}
C {lab_pin.sym} 1620 2400 0 1 {name=l200 lab=VDDA}
T {PD: PG to VDDA, every PMOS source off} 1540 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 1980 2400 0 0 {name=l202 lab=PDB_HV}
C {lab_pin.sym} 2020 2430 0 1 {name=l203 lab=PC}
C {lab_pin.sym} 2020 2400 0 1 {name=l204 lab=VDDA}
T {PD: PC to VDDA} 1940 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l205 lab=NC}
C {lab_pin.sym} -20 2700 0 0 {name=l206 lab=PD_HV}
C {lab_pin.sym} 20 2730 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l208 lab=VSS}
T {PD: NC to VSS, every clamp off} -60 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MND2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l209 lab=BA}
C {lab_pin.sym} 380 2700 0 0 {name=l210 lab=PD_HV}
C {lab_pin.sym} 420 2730 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 420 2700 0 1 {name=l212 lab=VSS}
T {PD: loop base to VSS} 340 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MND3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l213 lab=BD}
C {lab_pin.sym} 780 2700 0 0 {name=l214 lab=PD_HV}
C {lab_pin.sym} 820 2730 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 820 2700 0 1 {name=l216 lab=VSS}
T {PD: QD base to VSS, IB_PRE off} 740 2750 0 0 0.15 0.15 {}
