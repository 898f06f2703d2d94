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
L 4 -60 280 60 280 {}
L 4 -60 -80 -60 280 {}
L 4 60 -80 60 280 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=lat dir=in}
L 4 -80 -20 -60 -20 {}
T {lat} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
L 4 -80 0 -60 0 {}
T {rst} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tp0 dir=in}
L 4 -80 20 -60 20 {}
T {tp0} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tp1 dir=in}
L 4 -80 40 -60 40 {}
T {tp1} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tp2 dir=in}
L 4 -80 60 -60 60 {}
T {tp2} -55 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=tp3 dir=in}
L 4 -80 80 -60 80 {}
T {tp3} -55 76 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tp4 dir=in}
L 4 -80 100 -60 100 {}
T {tp4} -55 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tn0 dir=in}
L 4 -80 120 -60 120 {}
T {tn0} -55 116 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=tn1 dir=in}
L 4 -80 140 -60 140 {}
T {tn1} -55 136 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=tn2 dir=in}
L 4 -80 160 -60 160 {}
T {tn2} -55 156 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=tn3 dir=in}
L 4 -80 180 -60 180 {}
T {tn3} -55 176 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=tn4 dir=in}
L 4 -80 200 -60 200 {}
T {tn4} -55 196 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=half dir=in}
L 4 -80 220 -60 220 {}
T {half} -55 216 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=dout dir=out}
L 4 60 -60 80 -60 {}
T {dout} 55 -64 0 1 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vdd dir=inout}
L 4 -80 240 -60 240 {}
T {vdd} -55 236 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vss dir=inout}
L 4 -80 260 -60 260 {}
T {vss} -55 256 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 285 0 0 0.2 0.2 {}
