v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core: nine npn13G2, 1 : 8, diode-connected; VREF = V(VP) - V(VN)} 0 -432 0 0 0.3 0.3 {}
T {Nine npn13G2 (Nx = 1 each, own instances): Q1 at VP, Q2-Q9 in parallel at VN, all diode-connected,} 0 -392 0 0 0.2 0.2 {}
T {so every collector sits at its VBE (< 0.95 V). 10 uA into each side from ptat_bias: density ratio 8.} 0 -376 0 0 0.2 0.2 {}
T {TC correction (DR-1), sized from bench core. The core alone (no resistors) gives VREF = 55.3 mV at 27 C} 0 -360 0 0 0.2 0.2 {}
T {and, against the shunt's law 1 + 0.00335 (T - 27), -0.96 % at -40 C and +0.89 % at 85 C: the kit's} 0 -344 0 0 0.2 0.2 {}
T {NF(T) = 1.018 (1 + 1.5e-4 (T - 27)) makes dVBE rise ~1.5e-4/K too fast. Two resistors, each carrying} 0 -328 0 0 0.2 0.2 {}
T {10 uA = 4 dVBE_loop / (R1 + R2), R1 (rppd) and R2 (rhigh) the equal halves of ptat_bias's loop resistor:} 0 -312 0 0 0.2 0.2 {}
T {RA (rhigh) in Q1's emitter adds a = 5 % of dVBE, with TC(rhigh) - TC(R1 + R2) = -(TC(rppd) - TC(rhigh))/2;} 0 -296 0 0 0.2 0.2 {}
T {RC (rppd) in the eight's common emitter subtracts b = 8 %, with TC(rppd) - TC(R1 + R2) = +(TC(rppd) - TC(rhigh))/2.} 0 -280 0 0 0.2 0.2 {}
T {Both take (a + b) x 1.24e-3/K = 1.5e-4/K off VREF's slope, and a - b = -3 % sets VREF = 53.7 mV at 27 C,} 0 -264 0 0 0.2 0.2 {}
T {the specification's 53.8 mV (FR-4: +-4 A about 74 % of full scale, room for 3 sigma of npn13G2 mismatch).} 0 -248 0 0 0.2 0.2 {}
T {With R1 = R2 a shift of the rhigh/rppd sheet ratio (rhigh +-25 %, rppd +-10 %) leaves the slope term} 0 -232 0 0 0.2 0.2 {}
T {unchanged to first order (d/dr of r/(r/2 + 1/2)^2 is 0 at r = 1). Bench core: residue within +-0.04 %} 0 -216 0 0 0.2 0.2 {}
T {at typ, slow and fast. (Before: RC alone, 11.6 %, gave 48.9 mV, which clips +4 A at -2.85 sigma: FR-4.)} 0 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Q1: unit, centre of the 3x3, fed 10 uA at VP} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=EN}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {Q2: one of eight around the centre, fed at VN} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {Q3: one of eight around the centre, fed at VN} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=EN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {Q4: one of eight around the centre, fed at VN} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=EN}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {Q5: one of eight around the centre, fed at VN} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VN}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=EN}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {Q6: one of eight around the centre, fed at VN} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VN}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=EN}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {Q7: one of eight around the centre, fed at VN} -60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=VN}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VN}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=EN}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {Q8: one of eight around the centre, fed at VN} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=VN}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=VN}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=EN}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {Q9: one of eight around the centre, fed at VN} 740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RC w=2u l=3.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 1200 330 0 0 {name=l38 lab=VSS}
T {RC: rppd 2/3.1 um, about 430 Ohm: subtracts b = 8 % of dVBE} 1140 350 0 0 0.15 0.15 {}
T {see the header} 1140 364 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RA w=6u l=1.1u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l39 lab=EP}
C {lab_pin.sym} 1600 330 0 0 {name=l40 lab=VSS}
T {RA: rhigh 6/1.1 um, about 280 Ohm (wide: contacts small): adds a = 5 %} 1540 350 0 0 0.15 0.15 {}
T {see the header} 1540 364 0 0 0.15 0.15 {}
