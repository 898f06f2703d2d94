v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample switch} -20 -790 0 0 0.2 0.2 {}
T {W=0.5: settles 1 mV in slot} 30 -580 0 0 0.2 0.2 {}
T {differentiate switch} 640 -790 0 0 0.2 0.2 {}
T {same as sample switch} 730 -580 0 0 0.2 0.2 {}
T {sampling capacitor} 1260 -810 0 0 0.2 0.2 {}
T {two units of W=L=7 (103.3 fF each: 2 fF/um2 x 49
+ 0.19 fF/um x 28), 207 fF; two of the 16 active units
of the layout's common-centroid array (6 x 6 with a dummy ring)} 1230 -510 0 0 0.2 0.2 {}
T {reference switch} 1760 -810 0 0 0.2 0.2 {}
T {W=0.42: small pedestal} 1830 -610 0 0 0.2 0.2 {}
T {plate ballast} 1230 -420 0 0 0.2 0.2 {}
T {one unit each, 103 fF, on x and xd alike: S_b's charge and the
strobe kick land on 130 fF, not 25 fF, and xd stops following venv} 1230 -395 0 0 0.2 0.2 {}
T {off copies of S_a and S_b: x parasitics on xd} -20 -290 0 0 0.2 0.2 {}
T {dummy for the comparator reference} 1260 -290 0 0 0.2 0.2 {}
T {outer plate floats like x at the strobe} 1230 -20 0 0 0.2 0.2 {}
T {copy of reference switch} 1830 -60 0 0 0.2 0.2 {}
N -260 -700 -200 -700 {lab=venv}
N -200 -700 20 -700 {lab=venv}
N 20 -700 360 -700 {lab=venv}
N 360 -700 720 -700 {lab=venv}
N 720 -700 1060 -700 {lab=venv}
N 20 -650 20 -700 {lab=venv}
N 20 -590 20 -540 {lab=x}
N -60 -620 -20 -620 {lab=sa}
N 20 -620 130 -620 {lab=vss}
N 360 -650 360 -700 {lab=venv}
N 360 -590 360 -540 {lab=x}
N 400 -620 440 -620 {lab=sa_b}
N 360 -620 240 -620 {lab=vdd}
N 720 -650 720 -700 {lab=venv}
N 720 -590 720 -540 {lab=x}
N 640 -620 680 -620 {lab=sb}
N 720 -620 830 -620 {lab=vss}
N 1060 -650 1060 -700 {lab=venv}
N 1060 -590 1060 -540 {lab=x}
N 1100 -620 1140 -620 {lab=sb_b}
N 1060 -620 940 -620 {lab=vdd}
N 20 -540 360 -540 {lab=x}
N 360 -540 720 -540 {lab=x}
N 720 -540 1060 -540 {lab=x}
N 1060 -540 1300 -540 {lab=x}
N 1300 -540 1500 -540 {lab=x}
N 1500 -540 1660 -540 {lab=x}
N 1300 -570 1300 -540 {lab=x}
N 1500 -570 1500 -540 {lab=x}
N 1660 -510 1660 -540 {lab=x}
N 1300 -630 1300 -740 {lab=vdiff}
N 1500 -630 1500 -740 {lab=vdiff}
N 1300 -740 1500 -740 {lab=vdiff}
N 1500 -740 1820 -740 {lab=vdiff}
N 1820 -740 2140 -740 {lab=vdiff}
N 2140 -740 2300 -740 {lab=vdiff}
N 1820 -690 1820 -740 {lab=vdiff}
N 1820 -630 1820 -580 {lab=vref}
N 1740 -660 1780 -660 {lab=sc}
N 1820 -660 1930 -660 {lab=vss}
N 2140 -690 2140 -740 {lab=vdiff}
N 2140 -630 2140 -580 {lab=vref}
N 2180 -660 2220 -660 {lab=sc_b}
N 2140 -660 2020 -660 {lab=vdd}
N 1820 -580 2140 -580 {lab=vref}
N 2140 -580 2300 -580 {lab=vref}
N 1820 -580 1820 -240 {lab=vref}
N -200 -700 -200 -200 {lab=venv}
N -200 -200 20 -200 {lab=venv}
N 20 -200 360 -200 {lab=venv}
N 360 -200 720 -200 {lab=venv}
N 720 -200 1060 -200 {lab=venv}
N 20 -150 20 -200 {lab=venv}
N 20 -90 20 -40 {lab=xd}
N -260 -120 -20 -120 {lab=vss}
N 20 -120 130 -120 {lab=vss}
N 360 -150 360 -200 {lab=venv}
N 360 -90 360 -40 {lab=xd}
N 400 -120 440 -120 {lab=vdd}
N 360 -120 240 -120 {lab=vdd}
N 720 -150 720 -200 {lab=venv}
N 720 -90 720 -40 {lab=xd}
N 680 -120 640 -120 {lab=vss}
N 720 -120 830 -120 {lab=vss}
N 1060 -150 1060 -200 {lab=venv}
N 1060 -90 1060 -40 {lab=xd}
N 1100 -120 1140 -120 {lab=vdd}
N 1060 -120 940 -120 {lab=vdd}
N 20 -40 360 -40 {lab=xd}
N 360 -40 720 -40 {lab=xd}
N 720 -40 1060 -40 {lab=xd}
N 1060 -40 1300 -40 {lab=xd}
N 1300 -40 1500 -40 {lab=xd}
N 1500 -40 1700 -40 {lab=xd}
N 1300 -70 1300 -40 {lab=xd}
N 1500 -70 1500 -40 {lab=xd}
N 1700 -10 1700 -40 {lab=xd}
N 1300 -130 1300 -160 {lab=vdum}
N 1500 -130 1500 -160 {lab=vdum}
N 1300 -160 1500 -160 {lab=vdum}
N 1500 -160 1600 -160 {lab=vdum}
N 1600 -160 1600 -80 {lab=vdum}
N 1600 -80 1820 -80 {lab=vdum}
N 1820 -80 2140 -80 {lab=vdum}
N 2140 -80 2300 -80 {lab=vdum}
N 1820 -130 1820 -80 {lab=vdum}
N 1820 -190 1820 -240 {lab=vref}
N 1820 -240 2140 -240 {lab=vref}
N 2140 -190 2140 -240 {lab=vref}
N 2140 -130 2140 -80 {lab=vdum}
N 1780 -160 1740 -160 {lab=sc}
N 1820 -160 1930 -160 {lab=vss}
N 2180 -160 2220 -160 {lab=sc_b}
N 2140 -160 2020 -160 {lab=vdd}
C {ipin.sym} -260 -700 0 0 {name=p1 lab=venv}
C {ipin.sym} 2300 -580 0 1 {name=p2 lab=vref}
C {ipin.sym} -60 -620 0 0 {name=p3 lab=sa}
C {ipin.sym} 440 -620 0 1 {name=p4 lab=sa_b}
C {ipin.sym} 640 -620 0 0 {name=p5 lab=sb}
C {ipin.sym} 1140 -620 0 1 {name=p6 lab=sb_b}
C {ipin.sym} 1740 -660 0 0 {name=p7 lab=sc}
C {ipin.sym} 2220 -660 0 1 {name=p8 lab=sc_b}
C {opin.sym} 2300 -740 0 0 {name=p9 lab=vdiff}
C {opin.sym} 2300 -80 0 0 {name=p10 lab=vdum}
C {iopin.sym} -260 -800 0 1 {name=p11 lab=vdd}
C {iopin.sym} -260 -120 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -620 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 -620 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -620 2 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -620 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -620 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 830 -620 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -620 2 0 {name=M4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -620 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C1a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=C1b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 -540 0 1 {name=l18 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -480 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 1660 -450 1660 -430 {lab=vss}
C {lab_pin.sym} 1660 -430 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -660 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1930 -660 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -660 2 0 {name=M6 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -660 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 -120 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -120 2 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -120 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 240 -120 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -120 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -120 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 830 -120 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -120 2 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -120 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 940 -120 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C2a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C2b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -40 0 1 {name=l28 lab=xd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 20 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 1700 50 1700 70 {lab=vss}
C {lab_pin.sym} 1700 70 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -160 2 1 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1740 -160 0 0 {name=l30 lab=sc}
C {lab_pin.sym} 1930 -160 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -160 0 1 {name=M8 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -160 0 1 {name=l34 lab=sc_b}
C {lab_pin.sym} 2020 -160 0 0 {name=l36 lab=vdd}
