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
L 4 -60 140 60 140 {}
L 4 -60 -80 -60 140 {}
L 4 60 -80 60 140 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=venv dir=in}
L 4 -80 -60 -60 -60 {}
T {venv} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vref dir=in}
L 4 -80 -40 -60 -40 {}
T {vref} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sa dir=in}
L 4 -80 -20 -60 -20 {}
T {sa} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sa_b dir=in}
L 4 -80 0 -60 0 {}
T {sa_b} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sb dir=in}
L 4 -80 20 -60 20 {}
T {sb} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sb_b dir=in}
L 4 -80 40 -60 40 {}
T {sb_b} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sc dir=in}
L 4 -80 60 -60 60 {}
T {sc} -55 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sc_b dir=in}
L 4 -80 80 -60 80 {}
T {sc_b} -55 76 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vdiff dir=out}
L 4 60 -60 80 -60 {}
T {vdiff} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdum dir=out}
L 4 60 -40 80 -40 {}
T {vdum} 55 -44 0 1 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 4 -80 100 -60 100 {}
T {vdd} -55 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {vss} -55 116 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 145 0 0 0.2 0.2 {}
