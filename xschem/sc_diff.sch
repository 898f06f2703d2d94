v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=venv}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=sa}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=sa_b}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=sb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sb_b}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=sc}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=sc_b}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vdiff}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vdum}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vss}
T {sample switch} -100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=venv}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=sa}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {W=0.5: settles 1 mV in slot} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=x}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=sa_b}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=venv}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vdd}
T {differentiate switch} 300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=venv}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=x}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=vss}
T {same as sample switch} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l13 lab=x}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=sb_b}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=venv}
C {lab_pin.sym} 320 -260 0 1 {name=l16 lab=vdd}
T {sampling capacitor} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C1a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l17 lab=vdiff}
C {lab_pin.sym} 600 -370 0 1 {name=l18 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=C1b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l60 lab=vdiff}
C {lab_pin.sym} 700 -370 0 1 {name=l61 lab=x}
T {two units of W=L=7 (103.3 fF each: 2 fF/um2 x 49 + 0.19 fF/um x 28), 207 fF; two of the 16 active units of the layout's common-centroid array (6 x 6 with a dummy ring)} 630 -480 0 0 0.2 0.2 {}
T {reference switch} 900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l19 lab=vdiff}
C {lab_pin.sym} 880 -400 0 0 {name=l20 lab=sc}
C {lab_pin.sym} 920 -370 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 920 -400 0 1 {name=l22 lab=vss}
T {W=0.42: small pedestal} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -260 0 0 {name=M6 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 880 -260 0 0 {name=l24 lab=sc_b}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=vdiff}
C {lab_pin.sym} 920 -260 0 1 {name=l26 lab=vdd}
T {dummy for the comparator reference} 1200 -520 0 0 0.2 0.2 {}
T {outer plate floats like x at the strobe} 1230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C2a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l27 lab=vdum}
C {lab_pin.sym} 1200 -370 0 1 {name=l28 lab=xd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=C2b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l62 lab=vdum}
C {lab_pin.sym} 1300 -370 0 1 {name=l63 lab=xd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l29 lab=vdum}
C {lab_pin.sym} 1480 -400 0 0 {name=l30 lab=sc}
C {lab_pin.sym} 1520 -370 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 1520 -400 0 1 {name=l32 lab=vss}
T {copy of reference switch} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -260 0 0 {name=M8 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l33 lab=vref}
C {lab_pin.sym} 1480 -260 0 0 {name=l34 lab=sc_b}
C {lab_pin.sym} 1520 -230 0 1 {name=l35 lab=vdum}
C {lab_pin.sym} 1520 -260 0 1 {name=l36 lab=vdd}
T {off copies of S_a and S_b: x parasitics on xd} 1200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=venv}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l45 lab=xd}
C {lab_pin.sym} 1220 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 140 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l47 lab=xd}
C {lab_pin.sym} 1180 140 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=venv}
C {lab_pin.sym} 1220 140 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=venv}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l53 lab=xd}
C {lab_pin.sym} 1520 0 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 140 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 110 0 1 {name=l55 lab=xd}
C {lab_pin.sym} 1480 140 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1520 170 0 1 {name=l57 lab=venv}
C {lab_pin.sym} 1520 140 0 1 {name=l58 lab=vdd}
T {plate ballast} 1800 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 1 {name=l37 lab=x}
C {lab_pin.sym} 1800 -370 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 1 {name=l39 lab=xd}
C {lab_pin.sym} 2000 -370 0 1 {name=l40 lab=vss}
T {one unit each, 103 fF, on x and xd alike: S_b's charge and the strobe kick land on 130 fF, not 25 fF, and xd stops following venv} 1830 -480 0 0 0.2 0.2 {}
