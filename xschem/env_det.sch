v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -180 0 0 {name=p4 lab=venv}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd_hv}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {full-wave mean divider} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=345 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vinp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=mean}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {L=345: 0.32 Mohm, first stage 94 kohm with R3 and the foot} 30 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R2 W=0.35 L=345 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l4 lab=vinn}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=mean}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=vss}
T {L=345: matches R1} 30 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=R3 W=0.35 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 1 {name=l7 lab=mean}
C {lab_pin.sym} 0 10 0 1 {name=l8 lab=foot}
C {lab_pin.sym} -20 -20 0 0 {name=l9 lab=vss}
T {L=82: foot weight about 0.45 with the stack's 1/gm, G near 0.17} 30 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C1 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l10 lab=mean}
C {lab_pin.sym} 0 150 0 1 {name=l11 lab=vss}
T {W=L=7.3: 14 ns with 94 kohm and the resistor parasitics} 30 110 0 0 0.2 0.2 {}
T {ripple filter} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R4 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l12 lab=mean}
C {lab_pin.sym} 300 -270 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=vss}
T {L=530: 5.2x the first stage, short enough for its own RC} 330 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=C2 model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 300 -130 0 1 {name=l16 lab=vss}
T {W=L=1.65: 14 ns with R4, its parasitics and the follower gate, 23 fF in all} 330 -170 0 0 0.2 0.2 {}
T {replica stack} 600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=M1 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l17 lab=foot}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=foot}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=mid}
T {W/L=1/1.5: about 10x the follower's current density} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -160 0 0 {name=M2 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 580 -160 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l24 lab=vss}
T {same as M1} 660 -170 0 0 0.2 0.2 {}
T {follower} 900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=M3 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l25 lab=vdd_hv}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 920 -270 0 1 {name=l27 lab=venv}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=venv}
T {W=6: small gate load, near weak inversion} 960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -160 0 0 {name=M4 L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l29 lab=venv}
C {lab_pin.sym} 880 -160 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 920 -130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l32 lab=vss}
T {3 units: 1.5 uA sink} 960 -170 0 0 0.2 0.2 {}
T {bias} 1200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -300 0 0 {name=M5 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1220 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=vss}
T {4 units of 0.5 uA} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -160 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -160 0 1 {name=l40 lab=vss}
T {1 unit: 0.5 uA} 1260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l41 lab=vdd_hv}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1520 -270 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 1520 -300 0 1 {name=l44 lab=vdd_hv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -160 0 0 {name=M8 L=2 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 1 {name=l45 lab=vdd_hv}
C {lab_pin.sym} 1480 -160 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1520 -130 0 1 {name=l47 lab=foot}
C {lab_pin.sym} 1520 -160 0 1 {name=l48 lab=vdd_hv}
T {15 units: 7.5 uA, 5.5 uA of it into the divider, 2 uA for the stack} 1560 -170 0 0 0.2 0.2 {}
T {wire loads} 1800 -420 0 0 0.2 0.2 {}
C {capa.sym} 1800 -300 0 0 {name=cw_mean m=1 value=3f}
C {lab_pin.sym} 1800 -330 0 1 {name=l49 lab=mean}
C {lab_pin.sym} 1800 -270 0 1 {name=l50 lab=vss}
C {capa.sym} 1900 -300 0 0 {name=cw_gate m=1 value=2f}
C {lab_pin.sym} 1900 -330 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 1900 -270 0 1 {name=l52 lab=vss}
C {capa.sym} 2000 -300 0 0 {name=cw_venv m=1 value=10f}
C {lab_pin.sym} 2000 -330 0 1 {name=l53 lab=venv}
C {lab_pin.sym} 2000 -270 0 1 {name=l54 lab=vss}
C {capa.sym} 2100 -300 0 0 {name=cw_ibias m=1 value=3f}
C {lab_pin.sym} 2100 -330 0 1 {name=l55 lab=ibias}
C {lab_pin.sym} 2100 -270 0 1 {name=l56 lab=vss}
C {capa.sym} 2200 -300 0 0 {name=cw_foot m=1 value=2f}
C {lab_pin.sym} 2200 -330 0 1 {name=l57 lab=foot}
C {lab_pin.sym} 2200 -270 0 1 {name=l58 lab=vss}
