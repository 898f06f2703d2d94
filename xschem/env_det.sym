v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 40 60 40 {}
L 4 -60 -80 -60 40 {}
L 4 60 -80 60 40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vinp dir=in}
L 4 -80 -60 -60 -60 {}
T {vinp} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vinn dir=in}
L 4 -80 -40 -60 -40 {}
T {vinn} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=in}
L 4 -80 -20 -60 -20 {}
T {ibias} -55 -24 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=venv dir=out}
L 4 60 -60 80 -60 {}
T {venv} 55 -64 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd_hv dir=inout}
L 4 -80 0 -60 0 {}
T {vdd_hv} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 16 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
