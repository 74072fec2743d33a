v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDA dir=inout}
L 4 -80 0 -60 0 {}
T {VDDA} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PD_HV dir=in}
L 4 -80 40 -60 40 {}
T {PD_HV} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PDB_HV dir=in}
L 4 -80 60 -60 60 {}
T {PDB_HV} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IC_P dir=out}
L 4 -80 80 -60 80 {}
T {IC_P} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IC_N dir=out}
L 4 -80 100 -60 100 {}
T {IC_N} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=IB_BUFP dir=out}
L 4 -80 120 -60 120 {}
T {IB_BUFP} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=IB_BUFN dir=out}
L 4 -80 140 -60 140 {}
T {IB_BUFN} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=IB_PRE dir=inout}
L 4 -80 160 -60 160 {}
T {IB_PRE} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=PG dir=out}
L 4 -80 180 -60 180 {}
T {PG} -55 174 0 0 0.2 0.2 {}
T {@symname} 0 225 0 0 0.25 0.25 {}
T {@name} 0 -40 0 0 0.25 0.25 {}
