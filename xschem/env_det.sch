v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -900 -270 0 0 0.2 0.2 {}
T {4 units of 0.5 uA} -830 -70 0 0 0.2 0.2 {}
T {1 unit: 0.5 uA} -570 -70 0 0 0.2 0.2 {}
T {15 units: 7.5 uA, 5.5 uA of it into the divider, 2 uA for the stack} -220 -780 0 0 0.2 0.2 {}
T {replica stack} -220 -520 0 0 0.2 0.2 {}
T {W/L=1/1.5: about 10x the follower's current density} -220 -470 0 0 0.2 0.2 {}
T {same as M1} -220 -310 0 0 0.2 0.2 {}
T {full-wave mean divider} 180 -880 0 0 0.2 0.2 {}
T {L=345: 0.32 Mohm, first stage
94 kohm with R3 and the foot} 275 -705 0 0 0.2 0.2 {}
T {L=345: matches R1} 715 -705 0 0 0.2 0.2 {}
T {L=82: foot weight about 0.45 with
the stack's 1/gm, G near 0.17} 120 -530 0 0 0.2 0.2 {}
T {W=L=7.3: 14 ns with 94 kohm
and the resistor parasitics} 615 -560 0 0 0.2 0.2 {}
T {ripple filter} 960 -880 0 0 0.2 0.2 {}
T {L=530: 5.2x the first stage,
short enough for its own RC} 1015 -565 0 0 0.2 0.2 {}
T {W=L=1.65: 14 ns with R4, its parasitics
and the follower gate, 23 fF in all} 1215 -390 0 0 0.2 0.2 {}
T {follower} 1660 -880 0 0 0.2 0.2 {}
T {W=6: small gate load, near weak inversion} 1820 -510 0 0 0.2 0.2 {}
T {3 units: 1.5 uA sink} 1820 -270 0 0 0.2 0.2 {}
T {wire loads} 1940 -440 0 0 0.2 0.2 {}
N -1100 -900 -580 -900 {lab=vdd_hv}
N -580 -900 -320 -900 {lab=vdd_hv}
N -320 -900 1720 -900 {lab=vdd_hv}
N -1100 0 -1020 0 {lab=vss}
N -1020 0 -840 0 {lab=vss}
N -840 0 -580 0 {lab=vss}
N -580 0 -460 0 {lab=vss}
N -460 0 -320 0 {lab=vss}
N -320 0 460 0 {lab=vss}
N 460 0 600 0 {lab=vss}
N 600 0 1060 0 {lab=vss}
N 1060 0 1200 0 {lab=vss}
N 1200 0 1720 0 {lab=vss}
N 1720 0 2000 0 {lab=vss}
N -1100 -200 -1020 -200 {lab=ibias}
N -1020 -200 -900 -200 {lab=ibias}
N -900 -200 -840 -200 {lab=ibias}
N -840 -200 -660 -200 {lab=ibias}
N -660 -200 -660 -120 {lab=ibias}
N -660 -120 -620 -120 {lab=ibias}
N -1020 -150 -1020 -200 {lab=ibias}
N -1020 -90 -1020 0 {lab=vss}
N -880 -120 -900 -120 {lab=ibias}
N -900 -120 -900 -200 {lab=ibias}
N -840 -150 -840 -200 {lab=ibias}
N -840 -120 -840 -90 {lab=vss}
N -840 -90 -840 0 {lab=vss}
N -580 -120 -580 -90 {lab=vss}
N -580 -90 -580 0 {lab=vss}
N -580 -150 -580 -720 {lab=pbias}
N -580 -720 -580 -770 {lab=pbias}
N -580 -800 -580 -830 {lab=vdd_hv}
N -580 -830 -580 -900 {lab=vdd_hv}
N -620 -800 -640 -800 {lab=pbias}
N -640 -800 -640 -720 {lab=pbias}
N -640 -720 -580 -720 {lab=pbias}
N -580 -720 -400 -720 {lab=pbias}
N -400 -720 -400 -800 {lab=pbias}
N -400 -800 -360 -800 {lab=pbias}
N -320 -800 -320 -830 {lab=vdd_hv}
N -320 -830 -320 -900 {lab=vdd_hv}
N -320 -770 -320 -540 {lab=foot}
N -320 -540 -320 -490 {lab=foot}
N -460 -540 -380 -540 {lab=foot}
N -380 -540 -320 -540 {lab=foot}
N -320 -540 100 -540 {lab=foot}
N -360 -460 -380 -460 {lab=foot}
N -380 -460 -380 -540 {lab=foot}
N -460 -520 -460 -540 {lab=foot}
N -460 -460 -460 0 {lab=vss}
N -320 -460 -320 -430 {lab=mid}
N -320 -430 -320 -380 {lab=mid}
N -320 -380 -320 -330 {lab=mid}
N -360 -300 -380 -300 {lab=mid}
N -380 -300 -380 -380 {lab=mid}
N -380 -380 -320 -380 {lab=mid}
N -320 -300 -320 -270 {lab=vss}
N -320 -270 -320 0 {lab=vss}
N 100 -560 100 -540 {lab=foot}
N 100 -620 100 -660 {lab=mean}
N 100 -660 260 -660 {lab=mean}
N 260 -660 460 -660 {lab=mean}
N 460 -660 600 -660 {lab=mean}
N 600 -660 700 -660 {lab=mean}
N 700 -660 1000 -660 {lab=mean}
N 180 -820 260 -820 {lab=vinp}
N 260 -820 260 -780 {lab=vinp}
N 260 -720 260 -660 {lab=mean}
N 620 -820 700 -820 {lab=vinn}
N 700 -820 700 -780 {lab=vinn}
N 700 -720 700 -660 {lab=mean}
N 460 -640 460 -660 {lab=mean}
N 460 -580 460 0 {lab=vss}
N 600 -640 600 -660 {lab=mean}
N 600 -580 600 0 {lab=vss}
N 1000 -640 1000 -660 {lab=mean}
N 1000 -580 1000 -500 {lab=gate}
N 1000 -500 1060 -500 {lab=gate}
N 1060 -500 1200 -500 {lab=gate}
N 1200 -500 1680 -500 {lab=gate}
N 1060 -470 1060 -500 {lab=gate}
N 1060 -410 1060 0 {lab=vss}
N 1200 -470 1200 -500 {lab=gate}
N 1200 -410 1200 0 {lab=vss}
N 1720 -530 1720 -900 {lab=vdd_hv}
N 1720 -500 1720 -470 {lab=venv}
N 1720 -470 1720 -380 {lab=venv}
N 1720 -380 1720 -290 {lab=venv}
N 1720 -380 2000 -380 {lab=venv}
N 2000 -380 2150 -380 {lab=venv}
N 2000 -360 2000 -380 {lab=venv}
N 2000 -300 2000 0 {lab=vss}
N 1680 -260 1620 -260 {lab=ibias}
N 1720 -260 1720 -230 {lab=vss}
N 1720 -230 1720 0 {lab=vss}
C {ipin.sym} 180 -820 0 0 {name=p1 lab=vinp}
C {ipin.sym} 620 -820 0 0 {name=p2 lab=vinn}
C {ipin.sym} -1100 -200 0 0 {name=p3 lab=ibias}
C {opin.sym} 2150 -380 0 0 {name=p4 lab=venv}
C {iopin.sym} -1100 -900 0 1 {name=p5 lab=vdd_hv}
C {iopin.sym} -1100 0 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 -750 0 0 {name=R1 W=0.35 L=345 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -750 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -750 0 0 {name=R2 W=0.35 L=345 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -750 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -590 0 0 {name=R3 W=0.35 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -590 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -610 0 0 {name=C1 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 -610 0 0 {name=R4 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -610 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -440 0 0 {name=C2 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -460 0 0 {name=M1 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -300 0 0 {name=M2 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -500 0 0 {name=M3 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -260 0 0 {name=M4 L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -260 0 0 {name=l30 lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -860 -120 0 0 {name=M5 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 -120 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -800 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -340 -800 0 0 {name=M8 L=2 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {capa.sym} 460 -610 0 0 {name=cw_mean m=1 value=3f}
C {capa.sym} 1060 -440 0 0 {name=cw_gate m=1 value=2f}
C {capa.sym} 2000 -330 0 0 {name=cw_venv m=1 value=10f}
C {capa.sym} -1020 -120 0 0 {name=cw_ibias m=1 value=3f}
C {capa.sym} -460 -490 0 0 {name=cw_foot m=1 value=2f}
C {lab_pin.sym} 100 -660 0 0 {name=l2 lab=mean}
C {lab_pin.sym} -460 -540 0 0 {name=l8 lab=foot}
C {lab_pin.sym} -380 -380 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 1000 -500 0 0 {name=l13 lab=gate}
C {lab_pin.sym} -400 -720 0 1 {name=l37 lab=pbias}
