v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VINP dir=in}
L 7 -100 0 -80 0 {}
T {VINP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VINN dir=in}
L 7 -100 20 -80 20 {}
T {VINN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREFP dir=inout}
L 7 -100 40 -80 40 {}
T {VREFP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VREFN dir=inout}
L 7 -100 60 -80 60 {}
T {VREFN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TOPP dir=inout}
L 7 -100 80 -80 80 {}
T {TOPP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TOPN dir=inout}
L 7 -100 100 -80 100 {}
T {TOPN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SMP_T dir=in}
L 7 -100 120 -80 120 {}
T {SMP_T} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SMP_B dir=in}
L 7 -100 140 -80 140 {}
T {SMP_B} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=BP[9:0] dir=in}
L 7 -100 160 -80 160 {}
T {BP[9:0]} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=BN[9:0] dir=in}
L 7 -100 180 -80 180 {}
T {BN[9:0]} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VDDD dir=inout}
L 7 -100 200 -80 200 {}
T {VDDD} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=VSS dir=inout}
L 7 -100 220 -80 220 {}
T {VSS} -75 214 0 0 0.2 0.2 {}
