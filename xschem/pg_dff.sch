v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=rn}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {opin.sym} -400 -360 0 0 {name=p6 lab=q}
T {master-slave flop on the rising edge of ck, q low while rn is low} 0 -190 0 0 0.2 0.2 {}
T {minimum transmission gates, the local clock inverters keep the load on ck to one gate} 0 -150 0 0 0.2 0.2 {}
T {feedback gates are long, so the forward path wins while both clock phases overlap} 0 -110 0 0 0.2 0.2 {}
T {local clocks and reset} 0 -50 0 0 0.3 0.3 {}
C {pg_inv.sym} 0 100 0 0 {name=xc1}
C {lab_pin.sym} -80 40 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -80 60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 80 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=ckn}
C {pg_inv.sym} 260 100 0 0 {name=xc2}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 40 0 1 {name=l8 lab=ckp}
C {pg_inv.sym} 520 100 0 0 {name=xr}
C {lab_pin.sym} 440 40 0 0 {name=l9 lab=rn}
C {lab_pin.sym} 440 60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 440 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 40 0 1 {name=l12 lab=r}
T {master, open while ck is low} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mtm1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=d}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=m1}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mtm1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l17 lab=d}
C {lab_pin.sym} 180 500 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 220 530 0 1 {name=l19 lab=m1}
C {lab_pin.sym} 220 500 0 1 {name=l20 lab=vdd}
C {pg_nand2.sym} 400 500 0 0 {name=xm}
C {lab_pin.sym} 320 440 0 0 {name=l21 lab=m1}
C {lab_pin.sym} 320 460 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 320 480 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 480 440 0 1 {name=l25 lab=m2}
C {pg_inv.sym} 660 500 0 0 {name=xmf}
C {lab_pin.sym} 580 440 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 580 460 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l29 lab=mf}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=Mtm2n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l30 lab=mf}
C {lab_pin.sym} 900 500 0 0 {name=l31 lab=ckp}
C {lab_pin.sym} 940 530 0 1 {name=l32 lab=m1}
C {lab_pin.sym} 940 500 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 500 0 0 {name=Mtm2p L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l34 lab=mf}
C {lab_pin.sym} 1100 500 0 0 {name=l35 lab=ckn}
C {lab_pin.sym} 1140 530 0 1 {name=l36 lab=m1}
C {lab_pin.sym} 1140 500 0 1 {name=l37 lab=vdd}
T {slave, open while ck is high} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mts1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l38 lab=m2}
C {lab_pin.sym} -20 900 0 0 {name=l39 lab=ckp}
C {lab_pin.sym} 20 930 0 1 {name=l40 lab=s1}
C {lab_pin.sym} 20 900 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=Mts1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l42 lab=m2}
C {lab_pin.sym} 180 900 0 0 {name=l43 lab=ckn}
C {lab_pin.sym} 220 930 0 1 {name=l44 lab=s1}
C {lab_pin.sym} 220 900 0 1 {name=l45 lab=vdd}
C {pg_nor2.sym} 400 900 0 0 {name=xs}
C {lab_pin.sym} 320 840 0 0 {name=l46 lab=s1}
C {lab_pin.sym} 320 860 0 0 {name=l47 lab=r}
C {lab_pin.sym} 320 880 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 480 840 0 1 {name=l50 lab=q}
C {pg_inv.sym} 660 900 0 0 {name=xsf}
C {lab_pin.sym} 580 840 0 0 {name=l51 lab=q}
C {lab_pin.sym} 580 860 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 580 880 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 740 840 0 1 {name=l54 lab=sf}
C {sky130_fd_pr/nfet_01v8.sym} 920 900 0 0 {name=Mts2n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l55 lab=sf}
C {lab_pin.sym} 900 900 0 0 {name=l56 lab=ckn}
C {lab_pin.sym} 940 930 0 1 {name=l57 lab=s1}
C {lab_pin.sym} 940 900 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 900 0 0 {name=Mts2p L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 1 {name=l59 lab=sf}
C {lab_pin.sym} 1100 900 0 0 {name=l60 lab=ckp}
C {lab_pin.sym} 1140 930 0 1 {name=l61 lab=s1}
C {lab_pin.sym} 1140 900 0 1 {name=l62 lab=vdd}
