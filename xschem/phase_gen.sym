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
L 4 -60 600 60 600 {}
L 4 -60 -80 -60 600 {}
L 4 60 -80 60 600 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
L 4 -80 -60 -60 -60 {}
T {clk} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rst_n dir=in}
L 4 -80 -40 -60 -40 {}
T {rst_n} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=hold1 dir=in}
L 4 -80 -20 -60 -20 {}
T {hold1} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=hold2 dir=in}
L 4 -80 0 -60 0 {}
T {hold2} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=hold3 dir=in}
L 4 -80 20 -60 20 {}
T {hold3} -55 16 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=sa1 dir=out}
L 4 60 -60 80 -60 {}
T {sa1} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=sa1_b dir=out}
L 4 60 -40 80 -40 {}
T {sa1_b} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=sb1 dir=out}
L 4 60 -20 80 -20 {}
T {sb1} 55 -24 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=sb1_b dir=out}
L 4 60 0 80 0 {}
T {sb1_b} 55 -4 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=sc1 dir=out}
L 4 60 20 80 20 {}
T {sc1} 55 16 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=sc1_b dir=out}
L 4 60 40 80 40 {}
T {sc1_b} 55 36 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=lat1 dir=out}
L 4 60 60 80 60 {}
T {lat1} 55 56 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=rst1 dir=out}
L 4 60 80 80 80 {}
T {rst1} 55 76 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=sa2 dir=out}
L 4 60 100 80 100 {}
T {sa2} 55 96 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=sa2_b dir=out}
L 4 60 120 80 120 {}
T {sa2_b} 55 116 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=sb2 dir=out}
L 4 60 140 80 140 {}
T {sb2} 55 136 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=sb2_b dir=out}
L 4 60 160 80 160 {}
T {sb2_b} 55 156 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=sc2 dir=out}
L 4 60 180 80 180 {}
T {sc2} 55 176 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=sc2_b dir=out}
L 4 60 200 80 200 {}
T {sc2_b} 55 196 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=lat2 dir=out}
L 4 60 220 80 220 {}
T {lat2} 55 216 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=rst2 dir=out}
L 4 60 240 80 240 {}
T {rst2} 55 236 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=sa3 dir=out}
L 4 60 260 80 260 {}
T {sa3} 55 256 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=sa3_b dir=out}
L 4 60 280 80 280 {}
T {sa3_b} 55 276 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=sb3 dir=out}
L 4 60 300 80 300 {}
T {sb3} 55 296 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=sb3_b dir=out}
L 4 60 320 80 320 {}
T {sb3_b} 55 316 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=sc3 dir=out}
L 4 60 340 80 340 {}
T {sc3} 55 336 0 1 0.15 0.15 {}
B 5 77.5 357.5 82.5 362.5 {name=sc3_b dir=out}
L 4 60 360 80 360 {}
T {sc3_b} 55 356 0 1 0.15 0.15 {}
B 5 77.5 377.5 82.5 382.5 {name=lat3 dir=out}
L 4 60 380 80 380 {}
T {lat3} 55 376 0 1 0.15 0.15 {}
B 5 77.5 397.5 82.5 402.5 {name=rst3 dir=out}
L 4 60 400 80 400 {}
T {rst3} 55 396 0 1 0.15 0.15 {}
B 5 77.5 417.5 82.5 422.5 {name=sa4 dir=out}
L 4 60 420 80 420 {}
T {sa4} 55 416 0 1 0.15 0.15 {}
B 5 77.5 437.5 82.5 442.5 {name=sa4_b dir=out}
L 4 60 440 80 440 {}
T {sa4_b} 55 436 0 1 0.15 0.15 {}
B 5 77.5 457.5 82.5 462.5 {name=sb4 dir=out}
L 4 60 460 80 460 {}
T {sb4} 55 456 0 1 0.15 0.15 {}
B 5 77.5 477.5 82.5 482.5 {name=sb4_b dir=out}
L 4 60 480 80 480 {}
T {sb4_b} 55 476 0 1 0.15 0.15 {}
B 5 77.5 497.5 82.5 502.5 {name=sc4 dir=out}
L 4 60 500 80 500 {}
T {sc4} 55 496 0 1 0.15 0.15 {}
B 5 77.5 517.5 82.5 522.5 {name=sc4_b dir=out}
L 4 60 520 80 520 {}
T {sc4_b} 55 516 0 1 0.15 0.15 {}
B 5 77.5 537.5 82.5 542.5 {name=slot_clk dir=out}
L 4 60 540 80 540 {}
T {slot_clk} 55 536 0 1 0.15 0.15 {}
B 5 77.5 557.5 82.5 562.5 {name=slot0 dir=out}
L 4 60 560 80 560 {}
T {slot0} 55 556 0 1 0.15 0.15 {}
B 5 77.5 577.5 82.5 582.5 {name=rst_sync_n dir=out}
L 4 60 580 80 580 {}
T {rst_sync_n} 55 576 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 56 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 605 0 0 0.2 0.2 {}
