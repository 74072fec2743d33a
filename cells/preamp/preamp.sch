v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: resistively loaded hv PMOS pair, PTAT tail, rppd loads to VSS, MIM band limit. OUTP - OUTN = +A (INP - INN).} -600 -800 0 0 0.3 0.3 {}
T {Design: output CM = (I/2) R = 0.40 V at 27 C (PTAT); A = gm R = 0.40 V x gm/Id = 9.3 (pair at gm/Id ~23); tau = R C = 44.6 ns.} -600 -760 0 0 0.2 0.2 {}
T {Noise sqrt(2kT/C (1 + gamma A))/A = 24.9 uV (gamma ~0.84); sigma(Vos) 0.36 mV (200-sample run; L = 1u keeps the 3 nm dL term small); 29.6 uA.} -600 -730 0 0 0.2 0.2 {}
T {IBIAS = 0: the diode MB pulls IBIAS to VDDA, tail off, outputs to VSS through the loads: nothing floats.} -600 -700 0 0 0.2 0.2 {}
C {iopin.sym} -560 -650 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} -560 -620 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -560 -590 0 0 {name=p_INP lab=INP}
C {ipin.sym} -560 -560 0 0 {name=p_INN lab=INN}
C {opin.sym} -560 -530 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} -560 -500 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -560 -470 0 0 {name=p_IBIAS lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MB l=3u w=5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=VDDA}
T {MB: diode for the 5 uA sunk from IBIAS; 10 fingers of 0.5u/3u, Vov ~0.5 V so the 4.8x copy is not T-dependent} -260 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MT l=3u w=24.5u ng=49 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDDA}
T {MT: tail 24.5 uA = 4.9 x MB (49 equal fingers): 12.25 uA a side sets CM 0.4 V with 32.6 k; total 29.5 uA} 240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=TAIL}
T {M1: INP device; WL 1200 um2 -> sigma dVth 0.18 mV (4.5 mV.um), L=1u: dL mismatch small; W/L 1200 puts 12 uA in weak inversion (gm/Id ~23); bulk on TAIL} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M2 l=1u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 520 0 0 0 {name=l16 lab=TAIL}
T {M2: INN device, matched to M1 (own instance); OUTP at its drain} 540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R1 w=2u l=251u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=VSS}
T {R1: load 32.6 k: 0.4 V / 12.25 uA; rppd for its small TC (gain gm R stays flat with a PTAT tail); w=2u for matching (0.07%)} 60 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R2 w=2u l=251u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 520 330 0 0 {name=l20 lab=VSS}
T {R2: load, matched to R1} 560 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 20 600 0 0 {name=C1 model=cap_cmim w=25.4u l=25.4u m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 20 630 0 0 {name=l22 lab=VSS}
T {C1: band limit: 0.97 pF MIM + ~0.4 pF pair drain -> tau = R C = 44.6 ns (3 uV input-referred after 450 ns) and the kT/C noise} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 600 0 0 {name=C2 model=cap_cmim w=25.4u l=25.4u m=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 520 630 0 0 {name=l24 lab=VSS}
T {C2: band limit, matched to C1} 560 580 0 0 0.15 0.15 {}
