v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -400 0 0 {name=p5 lab=y}
T {y = a.b + !a.!b as an aoi22 on the inverted inputs} 0 -150 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l4 lab=an}
C {pg_inv.sym} 260 0 0 0 {name=xb}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 -40 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l8 lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mn2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mn3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=an}
C {lab_pin.sym} 940 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 940 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=Mn4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 1100 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1140 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=Mp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=y}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=p1}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=Mp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l29 lab=y}
C {lab_pin.sym} 1500 0 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1540 30 0 1 {name=l31 lab=p1}
C {lab_pin.sym} 1540 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=Mp3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l33 lab=p1}
C {lab_pin.sym} 1700 0 0 0 {name=l34 lab=an}
C {lab_pin.sym} 1740 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1740 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Mp4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l37 lab=p1}
C {lab_pin.sym} 1900 0 0 0 {name=l38 lab=b}
C {lab_pin.sym} 1940 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l40 lab=vdd}
