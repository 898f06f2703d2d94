v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 760 60 760 {}
L 4 -60 -80 -60 760 {}
L 4 60 -80 60 760 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=venv dir=in}
L 4 -80 -60 -60 -60 {}
T {venv} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vref dir=in}
L 4 -80 -40 -60 -40 {}
T {vref} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sa1 dir=in}
L 4 -80 -20 -60 -20 {}
T {sa1} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sa1_b dir=in}
L 4 -80 0 -60 0 {}
T {sa1_b} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sb1 dir=in}
L 4 -80 20 -60 20 {}
T {sb1} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sb1_b dir=in}
L 4 -80 40 -60 40 {}
T {sb1_b} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sc1 dir=in}
L 4 -80 60 -60 60 {}
T {sc1} -55 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sc1_b dir=in}
L 4 -80 80 -60 80 {}
T {sc1_b} -55 76 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=lat1 dir=in}
L 4 -80 100 -60 100 {}
T {lat1} -55 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rst1 dir=in}
L 4 -80 120 -60 120 {}
T {rst1} -55 116 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sa2 dir=in}
L 4 -80 140 -60 140 {}
T {sa2} -55 136 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sa2_b dir=in}
L 4 -80 160 -60 160 {}
T {sa2_b} -55 156 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=sb2 dir=in}
L 4 -80 180 -60 180 {}
T {sb2} -55 176 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sb2_b dir=in}
L 4 -80 200 -60 200 {}
T {sb2_b} -55 196 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=sc2 dir=in}
L 4 -80 220 -60 220 {}
T {sc2} -55 216 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=sc2_b dir=in}
L 4 -80 240 -60 240 {}
T {sc2_b} -55 236 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=lat2 dir=in}
L 4 -80 260 -60 260 {}
T {lat2} -55 256 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=rst2 dir=in}
L 4 -80 280 -60 280 {}
T {rst2} -55 276 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=sa3 dir=in}
L 4 -80 300 -60 300 {}
T {sa3} -55 296 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=sa3_b dir=in}
L 4 -80 320 -60 320 {}
T {sa3_b} -55 316 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=sb3 dir=in}
L 4 -80 340 -60 340 {}
T {sb3} -55 336 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=sb3_b dir=in}
L 4 -80 360 -60 360 {}
T {sb3_b} -55 356 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=sc3 dir=in}
L 4 -80 380 -60 380 {}
T {sc3} -55 376 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=sc3_b dir=in}
L 4 -80 400 -60 400 {}
T {sc3_b} -55 396 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=lat3 dir=in}
L 4 -80 420 -60 420 {}
T {lat3} -55 416 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=rst3 dir=in}
L 4 -80 440 -60 440 {}
T {rst3} -55 436 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=sa4 dir=in}
L 4 -80 460 -60 460 {}
T {sa4} -55 456 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=sa4_b dir=in}
L 4 -80 480 -60 480 {}
T {sa4_b} -55 476 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=sb4 dir=in}
L 4 -80 500 -60 500 {}
T {sb4} -55 496 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=sb4_b dir=in}
L 4 -80 520 -60 520 {}
T {sb4_b} -55 516 0 0 0.15 0.15 {}
B 5 -82.5 537.5 -77.5 542.5 {name=sc4 dir=in}
L 4 -80 540 -60 540 {}
T {sc4} -55 536 0 0 0.15 0.15 {}
B 5 -82.5 557.5 -77.5 562.5 {name=sc4_b dir=in}
L 4 -80 560 -60 560 {}
T {sc4_b} -55 556 0 0 0.15 0.15 {}
B 5 -82.5 577.5 -77.5 582.5 {name=tp1[0:4] dir=in}
L 4 -80 580 -60 580 {bus=true}
T {tp1[0:4]} -55 576 0 0 0.15 0.15 {}
B 5 -82.5 597.5 -77.5 602.5 {name=tn1[0:4] dir=in}
L 4 -80 600 -60 600 {bus=true}
T {tn1[0:4]} -55 596 0 0 0.15 0.15 {}
B 5 -82.5 617.5 -77.5 622.5 {name=tp2[0:4] dir=in}
L 4 -80 620 -60 620 {bus=true}
T {tp2[0:4]} -55 616 0 0 0.15 0.15 {}
B 5 -82.5 637.5 -77.5 642.5 {name=tn2[0:4] dir=in}
L 4 -80 640 -60 640 {bus=true}
T {tn2[0:4]} -55 636 0 0 0.15 0.15 {}
B 5 -82.5 657.5 -77.5 662.5 {name=tp3[0:4] dir=in}
L 4 -80 660 -60 660 {bus=true}
T {tp3[0:4]} -55 656 0 0 0.15 0.15 {}
B 5 -82.5 677.5 -77.5 682.5 {name=tn3[0:4] dir=in}
L 4 -80 680 -60 680 {bus=true}
T {tn3[0:4]} -55 676 0 0 0.15 0.15 {}
B 5 -82.5 697.5 -77.5 702.5 {name=half dir=in}
L 4 -80 700 -60 700 {}
T {half} -55 696 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=dec1 dir=out}
L 4 60 -60 80 -60 {}
T {dec1} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=dec2 dir=out}
L 4 60 -40 80 -40 {}
T {dec2} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=dec3 dir=out}
L 4 60 -20 80 -20 {}
T {dec3} 55 -24 0 1 0.15 0.15 {}
B 5 -82.5 717.5 -77.5 722.5 {name=vdd dir=inout}
L 4 -80 720 -60 720 {}
T {vdd} -55 716 0 0 0.15 0.15 {}
B 5 -82.5 737.5 -77.5 742.5 {name=vss dir=inout}
L 4 -80 740 -60 740 {}
T {vss} -55 736 0 0 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 765 0 0 0.2 0.2 {}
