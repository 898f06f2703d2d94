v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=hold1}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=hold2}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=hold3}
C {opin.sym} -400 -360 0 0 {name=p6 lab=sa1}
C {opin.sym} -400 -320 0 0 {name=p7 lab=sa1_b}
C {opin.sym} -400 -280 0 0 {name=p8 lab=sb1}
C {opin.sym} -400 -240 0 0 {name=p9 lab=sb1_b}
C {opin.sym} -400 -200 0 0 {name=p10 lab=sc1}
C {opin.sym} -400 -160 0 0 {name=p11 lab=sc1_b}
C {opin.sym} -400 -120 0 0 {name=p12 lab=lat1}
C {opin.sym} -400 -80 0 0 {name=p13 lab=rst1}
C {opin.sym} -400 -40 0 0 {name=p14 lab=sa2}
C {opin.sym} -400 0 0 0 {name=p15 lab=sa2_b}
C {opin.sym} -400 40 0 0 {name=p16 lab=sb2}
C {opin.sym} -400 80 0 0 {name=p17 lab=sb2_b}
C {opin.sym} -400 120 0 0 {name=p18 lab=sc2}
C {opin.sym} -400 160 0 0 {name=p19 lab=sc2_b}
C {opin.sym} -400 200 0 0 {name=p20 lab=lat2}
C {opin.sym} -400 240 0 0 {name=p21 lab=rst2}
C {opin.sym} -400 280 0 0 {name=p22 lab=sa3}
C {opin.sym} -400 320 0 0 {name=p23 lab=sa3_b}
C {opin.sym} -400 360 0 0 {name=p24 lab=sb3}
C {opin.sym} -400 400 0 0 {name=p25 lab=sb3_b}
C {opin.sym} -400 440 0 0 {name=p26 lab=sc3}
C {opin.sym} -400 480 0 0 {name=p27 lab=sc3_b}
C {opin.sym} -400 520 0 0 {name=p28 lab=lat3}
C {opin.sym} -400 560 0 0 {name=p29 lab=rst3}
C {opin.sym} -300 -360 0 0 {name=p35 lab=sa4}
C {opin.sym} -300 -320 0 0 {name=p36 lab=sa4_b}
C {opin.sym} -300 -280 0 0 {name=p37 lab=sb4}
C {opin.sym} -300 -240 0 0 {name=p38 lab=sb4_b}
C {opin.sym} -300 -200 0 0 {name=p39 lab=sc4}
C {opin.sym} -300 -160 0 0 {name=p40 lab=sc4_b}
C {opin.sym} -400 600 0 0 {name=p30 lab=slot_clk}
C {opin.sym} -400 640 0 0 {name=p31 lab=slot0}
C {opin.sym} -400 680 0 0 {name=p32 lab=rst_sync_n}
C {iopin.sym} -400 720 0 0 {name=p33 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p34 lab=vss}
T {clock buffer} 0 -50 0 0 0.3 0.3 {}
C {pg_inv.sym} 0 100 0 0 {name=xck0}
C {lab_pin.sym} -80 40 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 80 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=clock_in_b}
C {pg_driver.sym} 260 100 0 0 {name=xck1}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=clock_in_b}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 40 0 1 {name=l8 lab=ck}
T {drives flops, rst decode and the delay taps} 210 160 0 0 0.15 0.15 {}
C {pg_inv.sym} 520 100 0 0 {name=xck2}
C {lab_pin.sym} 440 40 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 440 60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 440 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 40 0 1 {name=l12 lab=ckn}
C {capa.sym} 780 100 0 0 {name=cw_ck m=1 value=5f}
C {lab_pin.sym} 780 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 780 130 0 0 {name=l14 lab=vss}
C {capa.sym} 880 100 0 0 {name=cw_ckn m=1 value=3f}
C {lab_pin.sym} 880 70 0 0 {name=l15 lab=ckn}
C {lab_pin.sym} 880 130 0 0 {name=l16 lab=vss}
T {matched clocks for the sa and sb openings} 0 350 0 0 0.3 0.3 {}
T {sa opens on a falling edge of one of ckm and ckmb, sb three slots later on a falling edge of the other} 60 390 0 0 0.2 0.2 {}
T {both edges pass the pull-up of identical aoi31 gates, so only the ckmb inverter and the rise-fall difference of ckm are left} 60 420 0 0 0.2 0.2 {}
C {pg_long_inv.sym} 0 530 0 0 {name=xm0}
C {lab_pin.sym} -80 470 0 0 {name=l17 lab=ck}
C {lab_pin.sym} -80 490 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -80 510 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 80 470 0 1 {name=l20 lab=match_delay0}
C {pg_long_inv.sym} 260 530 0 0 {name=xm1}
C {lab_pin.sym} 180 470 0 0 {name=l21 lab=match_delay0}
C {lab_pin.sym} 180 490 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 180 510 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 470 0 1 {name=l24 lab=match_delay1}
C {pg_long_inv.sym} 520 530 0 0 {name=xm2}
C {lab_pin.sym} 440 470 0 0 {name=l25 lab=match_delay1}
C {lab_pin.sym} 440 490 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 440 510 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 600 470 0 1 {name=l28 lab=match_delay2}
T {tcq of the counter must stay under this delay} 470 590 0 0 0.15 0.15 {}
C {pg_driver.sym} 780 530 0 0 {name=xm3}
C {lab_pin.sym} 700 470 0 0 {name=l29 lab=match_delay2}
C {lab_pin.sym} 700 490 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 700 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 860 470 0 1 {name=l32 lab=match_clock}
C {pg_driver.sym} 1040 530 0 0 {name=xm4}
C {lab_pin.sym} 960 470 0 0 {name=l33 lab=match_clock}
C {lab_pin.sym} 960 490 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 960 510 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 470 0 1 {name=l36 lab=match_clock_b}
C {capa.sym} 1300 530 0 0 {name=cw_ckm m=1 value=5f}
C {lab_pin.sym} 1300 500 0 0 {name=l37 lab=match_clock}
C {lab_pin.sym} 1300 560 0 0 {name=l38 lab=vss}
C {capa.sym} 1400 530 0 0 {name=cw_ckmb m=1 value=5f}
C {lab_pin.sym} 1400 500 0 0 {name=l39 lab=match_clock_b}
C {lab_pin.sym} 1400 560 0 0 {name=l40 lab=vss}
T {reset synchronizer} 0 780 0 0 0.3 0.3 {}
C {pg_dff.sym} 0 930 0 0 {name=xsy1}
C {lab_pin.sym} -80 870 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -80 890 0 0 {name=l42 lab=ck}
C {lab_pin.sym} -80 910 0 0 {name=l43 lab=rst_n}
C {lab_pin.sym} -80 930 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -80 950 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 80 870 0 1 {name=l46 lab=sync1}
C {pg_dff.sym} 260 930 0 0 {name=xsy2}
C {lab_pin.sym} 180 870 0 0 {name=l47 lab=sync1}
C {lab_pin.sym} 180 890 0 0 {name=l48 lab=ck}
C {lab_pin.sym} 180 910 0 0 {name=l49 lab=rst_n}
C {lab_pin.sym} 180 930 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 180 950 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 340 870 0 1 {name=l52 lab=sync2}
C {pg_inv.sym} 520 930 0 0 {name=xsy3}
C {lab_pin.sym} 440 870 0 0 {name=l53 lab=sync2}
C {lab_pin.sym} 440 890 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 440 910 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 600 870 0 1 {name=l56 lab=sync2_b}
C {pg_driver.sym} 780 930 0 0 {name=xsy4}
C {lab_pin.sym} 700 870 0 0 {name=l57 lab=sync2_b}
C {lab_pin.sym} 700 890 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 700 910 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 870 0 1 {name=l60 lab=rst_sync_n}
C {pg_dff.sym} 1040 930 0 0 {name=xsy5}
C {lab_pin.sym} 960 870 0 0 {name=l61 lab=sync2}
C {lab_pin.sym} 960 890 0 0 {name=l62 lab=ckn}
C {lab_pin.sym} 960 910 0 0 {name=l63 lab=rst_n}
C {lab_pin.sym} 960 930 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 960 950 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1120 870 0 1 {name=l66 lab=counter_reset_n}
T {counter leaves reset half a cycle later, so that flop a never sees the release at its own clock edge} 990 990 0 0 0.15 0.15 {}
T {slot counter} 0 1180 0 0 0.3 0.3 {}
T {johnson pair, a on the rising and b on the falling clk edge, slots 0 to 3 are ab = 10 11 01 00, reset gives slot 3} 60 1220 0 0 0.2 0.2 {}
C {pg_dff.sym} 0 1330 0 0 {name=xfa}
C {lab_pin.sym} -80 1270 0 0 {name=l67 lab=b_n}
C {lab_pin.sym} -80 1290 0 0 {name=l68 lab=ck}
C {lab_pin.sym} -80 1310 0 0 {name=l69 lab=counter_reset_n}
C {lab_pin.sym} -80 1330 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -80 1350 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 80 1270 0 1 {name=l72 lab=a}
C {pg_dff.sym} 260 1330 0 0 {name=xfb}
C {lab_pin.sym} 180 1270 0 0 {name=l73 lab=a}
C {lab_pin.sym} 180 1290 0 0 {name=l74 lab=ckn}
C {lab_pin.sym} 180 1310 0 0 {name=l75 lab=counter_reset_n}
C {lab_pin.sym} 180 1330 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 180 1350 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 340 1270 0 1 {name=l78 lab=b}
C {pg_inv.sym} 520 1330 0 0 {name=xan}
C {lab_pin.sym} 440 1270 0 0 {name=l79 lab=a}
C {lab_pin.sym} 440 1290 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 440 1310 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 600 1270 0 1 {name=l82 lab=a_n}
C {pg_inv.sym} 780 1330 0 0 {name=xbn}
C {lab_pin.sym} 700 1270 0 0 {name=l83 lab=b}
C {lab_pin.sym} 700 1290 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 700 1310 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 860 1270 0 1 {name=l86 lab=b_n}
C {capa.sym} 1040 1330 0 0 {name=cw_a m=1 value=3f}
C {lab_pin.sym} 1040 1300 0 0 {name=l87 lab=a}
C {lab_pin.sym} 1040 1360 0 0 {name=l88 lab=vss}
C {capa.sym} 1140 1330 0 0 {name=cw_b m=1 value=3f}
C {lab_pin.sym} 1140 1300 0 0 {name=l89 lab=b}
C {lab_pin.sym} 1140 1360 0 0 {name=l90 lab=vss}
T {delay taps from ck, poly and MIM so that they track over corners} 0 1580 0 0 0.3 0.3 {}
T {the RC node changes direction from one tap to the next, so a trip point off mid-rail cancels along the chain} 60 1620 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 1730 0 0 {name=xwd}
C {lab_pin.sym} -80 1670 0 0 {name=l91 lab=ck}
C {lab_pin.sym} -80 1690 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} -80 1710 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 80 1670 0 1 {name=l94 lab=strobe_tap_in}
C {sky130_fd_pr/res_high_po.sym} 260 1730 0 0 {name=Rw W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1700 0 0 {name=l95 lab=strobe_tap_in}
C {lab_pin.sym} 260 1760 0 0 {name=l96 lab=strobe_tap_rc}
C {lab_pin.sym} 240 1730 0 0 {name=l97 lab=vss}
T {the strobe 2.2 ns after sa and sb open, set by the RC and not by gate delay} 290 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1730 0 0 {name=Cw model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1700 0 0 {name=l98 lab=strobe_tap_rc}
C {lab_pin.sym} 460 1760 0 0 {name=l99 lab=vss}
C {pg_stacked_inv.sym} 660 1730 0 0 {name=xwt}
C {lab_pin.sym} 580 1670 0 0 {name=l100 lab=strobe_tap_rc}
C {lab_pin.sym} 580 1690 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1710 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 740 1670 0 1 {name=l103 lab=strobe_tap_out}
C {pg_inv.sym} 920 1730 0 0 {name=xwo1}
C {lab_pin.sym} 840 1670 0 0 {name=l104 lab=strobe_tap_out}
C {lab_pin.sym} 840 1690 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 840 1710 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1000 1670 0 1 {name=l107 lab=strobe_clock_b}
C {pg_inv.sym} 1180 1730 0 0 {name=xwo2}
C {lab_pin.sym} 1100 1670 0 0 {name=l108 lab=strobe_clock_b}
C {lab_pin.sym} 1100 1690 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1100 1710 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1260 1670 0 1 {name=l111 lab=strobe_clock}
C {pg_inv.sym} 1440 1730 0 0 {name=x5d}
C {lab_pin.sym} 1360 1670 0 0 {name=l112 lab=ck}
C {lab_pin.sym} 1360 1690 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1360 1710 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1520 1670 0 1 {name=l115 lab=close_tap_in}
C {sky130_fd_pr/res_high_po.sym} 1700 1730 0 0 {name=R5 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1700 0 0 {name=l116 lab=close_tap_in}
C {lab_pin.sym} 1700 1760 0 0 {name=l117 lab=close_tap_rc}
C {lab_pin.sym} 1680 1730 0 0 {name=l118 lab=vss}
T {sa, sb and sc close 11 ns into the slot, after every late opening and the strobe} 1730 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1730 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1700 0 0 {name=l119 lab=close_tap_rc}
C {lab_pin.sym} 1900 1760 0 0 {name=l120 lab=vss}
C {pg_stacked_inv.sym} 2100 1730 0 0 {name=x5t}
C {lab_pin.sym} 2020 1670 0 0 {name=l121 lab=close_tap_rc}
C {lab_pin.sym} 2020 1690 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2020 1710 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2180 1670 0 1 {name=l124 lab=close_tap_out}
C {pg_inv.sym} 0 2030 0 0 {name=x5o1}
C {lab_pin.sym} -80 1970 0 0 {name=l125 lab=close_tap_out}
C {lab_pin.sym} -80 1990 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} -80 2010 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 80 1970 0 1 {name=l128 lab=close_clock_b}
C {pg_inv.sym} 260 2030 0 0 {name=x5o2}
C {lab_pin.sym} 180 1970 0 0 {name=l129 lab=close_clock_b}
C {lab_pin.sym} 180 1990 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 180 2010 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 340 1970 0 1 {name=l132 lab=close_clock}
C {pg_inv.sym} 520 2030 0 0 {name=xsd}
C {lab_pin.sym} 440 1970 0 0 {name=l133 lab=close_clock_b}
C {lab_pin.sym} 440 1990 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 440 2010 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 600 1970 0 1 {name=l136 lab=slot_tap_in}
C {sky130_fd_pr/res_high_po.sym} 780 2030 0 0 {name=Rs W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 2000 0 0 {name=l137 lab=slot_tap_in}
C {lab_pin.sym} 780 2060 0 0 {name=l138 lab=slot_tap_rc}
C {lab_pin.sym} 760 2030 0 0 {name=l139 lab=vss}
T {slot_clk 14.2 ns after clk} 810 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2030 0 0 {name=Cs model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=l140 lab=slot_tap_rc}
C {lab_pin.sym} 980 2060 0 0 {name=l141 lab=vss}
C {pg_stacked_inv.sym} 1180 2030 0 0 {name=xst}
C {lab_pin.sym} 1100 1970 0 0 {name=l142 lab=slot_tap_rc}
C {lab_pin.sym} 1100 1990 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1100 2010 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1260 1970 0 1 {name=l145 lab=slot_tap_out}
C {pg_inv.sym} 1440 2030 0 0 {name=xso1}
C {lab_pin.sym} 1360 1970 0 0 {name=l146 lab=slot_tap_out}
C {lab_pin.sym} 1360 1990 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1360 2010 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1520 1970 0 1 {name=l149 lab=slot_tap_clock}
C {pg_inv.sym} 1700 2030 0 0 {name=xso2}
C {lab_pin.sym} 1620 1970 0 0 {name=l150 lab=slot_tap_clock}
C {lab_pin.sym} 1620 1990 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1620 2010 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1780 1970 0 1 {name=l153 lab=slot_tap_clock_b}
C {pg_inv.sym} 1960 2030 0 0 {name=xld}
C {lab_pin.sym} 1880 1970 0 0 {name=l154 lab=slot_tap_clock}
C {lab_pin.sym} 1880 1990 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1880 2010 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 2040 1970 0 1 {name=l157 lab=end_tap_in}
C {sky130_fd_pr/res_high_po.sym} 2220 2030 0 0 {name=Rl W=0.35 L=129 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 2000 0 0 {name=l158 lab=end_tap_in}
C {lab_pin.sym} 2220 2060 0 0 {name=l159 lab=end_tap_rc}
C {lab_pin.sym} 2200 2030 0 0 {name=l160 lab=vss}
T {strobe ends 20 ns into the slot, 31 ns at ss} 2250 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2330 0 0 {name=Cl model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2300 0 0 {name=l161 lab=end_tap_rc}
C {lab_pin.sym} 0 2360 0 0 {name=l162 lab=vss}
C {pg_stacked_inv.sym} 200 2330 0 0 {name=xlt}
C {lab_pin.sym} 120 2270 0 0 {name=l163 lab=end_tap_rc}
C {lab_pin.sym} 120 2290 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 120 2310 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 280 2270 0 1 {name=l166 lab=end_tap_out}
C {pg_inv.sym} 460 2330 0 0 {name=xlo1}
C {lab_pin.sym} 380 2270 0 0 {name=l167 lab=end_tap_out}
C {lab_pin.sym} 380 2290 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 380 2310 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 540 2270 0 1 {name=l170 lab=strobe_end_b}
C {pg_inv.sym} 720 2330 0 0 {name=xlo2}
C {lab_pin.sym} 640 2270 0 0 {name=l171 lab=strobe_end_b}
C {lab_pin.sym} 640 2290 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 640 2310 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 800 2270 0 1 {name=l174 lab=strobe_end}
C {pg_long_inv.sym} 980 2330 0 0 {name=xll0}
C {lab_pin.sym} 900 2270 0 0 {name=l175 lab=strobe_end}
C {lab_pin.sym} 900 2290 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 900 2310 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1060 2270 0 1 {name=l178 lab=reset_delay0}
C {pg_long_inv.sym} 1240 2330 0 0 {name=xll1}
C {lab_pin.sym} 1160 2270 0 0 {name=l179 lab=reset_delay0}
C {lab_pin.sym} 1160 2290 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1160 2310 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1320 2270 0 1 {name=l182 lab=reset_delay1}
C {pg_long_inv.sym} 1500 2330 0 0 {name=xll2}
C {lab_pin.sym} 1420 2270 0 0 {name=l183 lab=reset_delay1}
C {lab_pin.sym} 1420 2290 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1420 2310 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1580 2270 0 1 {name=l186 lab=reset_clock_b}
T {comparator reset follows the strobe end by about 0.5 ns} 1450 2390 0 0 0.15 0.15 {}
C {pg_inv.sym} 1760 2330 0 0 {name=xll3}
C {lab_pin.sym} 1680 2270 0 0 {name=l187 lab=reset_clock_b}
C {lab_pin.sym} 1680 2290 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1680 2310 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1840 2270 0 1 {name=l190 lab=reset_clock}
T {strobe clock} 0 2580 0 0 0.3 0.3 {}
T {the strobe follows ckw by three long inverters, so the comparator reset, released on ckw, ends about 0.7 ns before it} 60 2620 0 0 0.2 0.2 {}
C {pg_long_inv.sym} 0 2730 0 0 {name=xwm0}
C {lab_pin.sym} -80 2670 0 0 {name=l191 lab=strobe_clock_b}
C {lab_pin.sym} -80 2690 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} -80 2710 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 80 2670 0 1 {name=l194 lab=strobe_delay0}
C {pg_long_inv.sym} 260 2730 0 0 {name=xwm1}
C {lab_pin.sym} 180 2670 0 0 {name=l195 lab=strobe_delay0}
C {lab_pin.sym} 180 2690 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 180 2710 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 340 2670 0 1 {name=l198 lab=strobe_delay1}
C {pg_long_inv.sym} 520 2730 0 0 {name=xwm2}
C {lab_pin.sym} 440 2670 0 0 {name=l199 lab=strobe_delay1}
C {lab_pin.sym} 440 2690 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 440 2710 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 600 2670 0 1 {name=l202 lab=strobe_match}
C {pg_inv.sym} 780 2730 0 0 {name=xwm3}
C {lab_pin.sym} 700 2670 0 0 {name=l203 lab=strobe_match}
C {lab_pin.sym} 700 2690 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 700 2710 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 860 2670 0 1 {name=l206 lab=strobe_match_b}
T {slot clock and slot 0} 0 2980 0 0 0.3 0.3 {}
C {pg_xnor2.sym} 0 3130 0 0 {name=xsk}
C {lab_pin.sym} -80 3070 0 0 {name=l207 lab=ck}
C {lab_pin.sym} -80 3090 0 0 {name=l208 lab=slot_tap_clock}
C {lab_pin.sym} -80 3110 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -80 3130 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 80 3070 0 1 {name=l211 lab=slot_xnor}
C {pg_inv.sym} 260 3130 0 0 {name=xsk1}
C {lab_pin.sym} 180 3070 0 0 {name=l212 lab=slot_xnor}
C {lab_pin.sym} 180 3090 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 180 3110 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 340 3070 0 1 {name=l215 lab=slot_clock_b}
C {pg_driver.sym} 520 3130 0 0 {name=xsk2}
C {lab_pin.sym} 440 3070 0 0 {name=l216 lab=slot_clock_b}
C {lab_pin.sym} 440 3090 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 440 3110 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 600 3070 0 1 {name=l219 lab=slot_clk}
C {pg_nor2.sym} 780 3130 0 0 {name=xs0}
C {lab_pin.sym} 700 3070 0 0 {name=l220 lab=a_n}
C {lab_pin.sym} 700 3090 0 0 {name=l221 lab=b}
C {lab_pin.sym} 700 3110 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 700 3130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 860 3070 0 1 {name=l224 lab=slot0_nor}
C {pg_inv.sym} 1040 3130 0 0 {name=xs01}
C {lab_pin.sym} 960 3070 0 0 {name=l225 lab=slot0_nor}
C {lab_pin.sym} 960 3090 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 960 3110 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1120 3070 0 1 {name=l228 lab=slot0_b}
C {pg_driver.sym} 1300 3130 0 0 {name=xs02}
C {lab_pin.sym} 1220 3070 0 0 {name=l229 lab=slot0_b}
C {lab_pin.sym} 1220 3090 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1220 3110 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1380 3070 0 1 {name=l232 lab=slot0}
C {capa.sym} 1560 3130 0 0 {name=cw_slot_clk m=1 value=3f}
C {lab_pin.sym} 1560 3100 0 0 {name=l233 lab=slot_clk}
C {lab_pin.sym} 1560 3160 0 0 {name=l234 lab=vss}
C {capa.sym} 1660 3130 0 0 {name=cw_slot0 m=1 value=3f}
C {lab_pin.sym} 1660 3100 0 0 {name=l235 lab=slot0}
C {lab_pin.sym} 1660 3160 0 0 {name=l236 lab=vss}
T {channel 1} 0 3380 0 0 0.3 0.3 {}
C {pg_aoi31.sym} 0 3530 0 0 {name=xlat1}
C {lab_pin.sym} -80 3470 0 0 {name=l237 lab=strobe_match}
C {lab_pin.sym} -80 3490 0 0 {name=l238 lab=a}
C {lab_pin.sym} -80 3510 0 0 {name=l239 lab=strobe_end_b}
C {lab_pin.sym} -80 3530 0 0 {name=l240 lab=vss}
C {lab_pin.sym} -80 3550 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -80 3570 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 80 3470 0 1 {name=l243 lab=strobe1_n}
C {pg_driver.sym} 260 3530 0 0 {name=xlatd1}
C {lab_pin.sym} 180 3470 0 0 {name=l244 lab=strobe1_n}
C {lab_pin.sym} 180 3490 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 180 3510 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 340 3470 0 1 {name=l247 lab=lat1}
C {pg_nand3.sym} 520 3530 0 0 {name=xrst1}
C {lab_pin.sym} 440 3470 0 0 {name=l248 lab=strobe_clock}
C {lab_pin.sym} 440 3490 0 0 {name=l249 lab=a}
C {lab_pin.sym} 440 3510 0 0 {name=l250 lab=reset_clock_b}
C {lab_pin.sym} 440 3530 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 440 3550 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 600 3470 0 1 {name=l253 lab=rst1}
C {pg_nand3.sym} 780 3530 0 0 {name=xsc1}
C {lab_pin.sym} 700 3470 0 0 {name=l254 lab=ck}
C {lab_pin.sym} 700 3490 0 0 {name=l255 lab=a}
C {lab_pin.sym} 700 3510 0 0 {name=l256 lab=close_clock}
C {lab_pin.sym} 700 3530 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 700 3550 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 860 3470 0 1 {name=l259 lab=sc1_n}
T {opens on the undelayed clock, before sa, and closes with sa} 730 3590 0 0 0.15 0.15 {}
C {pg_inv.sym} 1040 3530 0 0 {name=xscd1}
C {lab_pin.sym} 960 3470 0 0 {name=l260 lab=sc1_n}
C {lab_pin.sym} 960 3490 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 960 3510 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 1120 3470 0 1 {name=l263 lab=sc1}
C {pg_inv.sym} 1300 3530 0 0 {name=xscb1}
C {lab_pin.sym} 1220 3470 0 0 {name=l264 lab=sc1}
C {lab_pin.sym} 1220 3490 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1220 3510 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1380 3470 0 1 {name=l267 lab=sc1_b}
C {pg_aoi31.sym} 1560 3530 0 0 {name=xsa1}
C {lab_pin.sym} 1480 3470 0 0 {name=l268 lab=match_clock}
C {lab_pin.sym} 1480 3490 0 0 {name=l269 lab=a}
C {lab_pin.sym} 1480 3510 0 0 {name=l270 lab=close_clock}
C {lab_pin.sym} 1480 3530 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1480 3550 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1480 3570 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 1640 3470 0 1 {name=l274 lab=sa1_n}
C {pg_driver.sym} 1820 3530 0 0 {name=xsad1}
C {lab_pin.sym} 1740 3470 0 0 {name=l275 lab=sa1_n}
C {lab_pin.sym} 1740 3490 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 1740 3510 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1900 3470 0 1 {name=l278 lab=sa1}
C {pg_inv.sym} 2080 3530 0 0 {name=xsab1}
C {lab_pin.sym} 2000 3470 0 0 {name=l279 lab=sa1}
C {lab_pin.sym} 2000 3490 0 0 {name=l280 lab=vdd}
C {lab_pin.sym} 2000 3510 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 2160 3470 0 1 {name=l282 lab=sa1_b}
C {pg_aoi31.sym} 0 3830 0 0 {name=xsb1}
C {lab_pin.sym} -80 3770 0 0 {name=l287 lab=match_clock_b}
C {lab_pin.sym} -80 3790 0 0 {name=l288 lab=b_n}
C {lab_pin.sym} -80 3810 0 0 {name=l289 lab=sb_enable1}
C {lab_pin.sym} -80 3830 0 0 {name=l290 lab=vss}
C {lab_pin.sym} -80 3850 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} -80 3870 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 80 3770 0 1 {name=l293 lab=sb1_n}
C {pg_driver.sym} 260 3830 0 0 {name=xsbd1}
C {lab_pin.sym} 180 3770 0 0 {name=l294 lab=sb1_n}
C {lab_pin.sym} 180 3790 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 180 3810 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 340 3770 0 1 {name=l297 lab=sb1}
C {pg_inv.sym} 520 3830 0 0 {name=xsbb1}
C {lab_pin.sym} 440 3770 0 0 {name=l298 lab=sb1}
C {lab_pin.sym} 440 3790 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 440 3810 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 600 3770 0 1 {name=l301 lab=sb1_b}
C {capa.sym} 1980 3830 0 0 {name=cw_lat1 m=1 value=3f}
C {lab_pin.sym} 1980 3800 0 0 {name=l326 lab=lat1}
C {lab_pin.sym} 1980 3860 0 0 {name=l327 lab=vss}
C {capa.sym} 0 4130 0 0 {name=cw_sa1 m=1 value=3f}
C {lab_pin.sym} 0 4100 0 0 {name=l328 lab=sa1}
C {lab_pin.sym} 0 4160 0 0 {name=l329 lab=vss}
C {capa.sym} 100 4130 0 0 {name=cw_sc1 m=1 value=3f}
C {lab_pin.sym} 100 4100 0 0 {name=l330 lab=sc1}
C {lab_pin.sym} 100 4160 0 0 {name=l331 lab=vss}
C {capa.sym} 200 4130 0 0 {name=cw_sb1 m=1 value=3f}
C {lab_pin.sym} 200 4100 0 0 {name=l332 lab=sb1}
C {lab_pin.sym} 200 4160 0 0 {name=l333 lab=vss}
T {channel 2} 0 4380 0 0 0.3 0.3 {}
C {pg_aoi31.sym} 0 4530 0 0 {name=xlat2}
C {lab_pin.sym} -80 4470 0 0 {name=l334 lab=late_strobe_match_b}
C {lab_pin.sym} -80 4490 0 0 {name=l335 lab=b}
C {lab_pin.sym} -80 4510 0 0 {name=l336 lab=strobe_end}
C {lab_pin.sym} -80 4530 0 0 {name=l337 lab=vss}
C {lab_pin.sym} -80 4550 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} -80 4570 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 80 4470 0 1 {name=l340 lab=strobe2_n}
C {pg_driver.sym} 260 4530 0 0 {name=xlatd2}
C {lab_pin.sym} 180 4470 0 0 {name=l341 lab=strobe2_n}
C {lab_pin.sym} 180 4490 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 180 4510 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 340 4470 0 1 {name=l344 lab=lat2}
C {pg_nand3.sym} 520 4530 0 0 {name=xrst2}
C {lab_pin.sym} 440 4470 0 0 {name=l345 lab=late_strobe_clock_b}
C {lab_pin.sym} 440 4490 0 0 {name=l346 lab=b}
C {lab_pin.sym} 440 4510 0 0 {name=l347 lab=reset_clock}
C {lab_pin.sym} 440 4530 0 0 {name=l348 lab=vdd}
C {lab_pin.sym} 440 4550 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 600 4470 0 1 {name=l350 lab=rst2}
C {pg_nand3.sym} 780 4530 0 0 {name=xsc2}
C {lab_pin.sym} 700 4470 0 0 {name=l351 lab=late_clock_n}
C {lab_pin.sym} 700 4490 0 0 {name=l352 lab=b}
C {lab_pin.sym} 700 4510 0 0 {name=l353 lab=close_clock_b}
C {lab_pin.sym} 700 4530 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 700 4550 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 860 4470 0 1 {name=l356 lab=sc2_n}
T {opens on the undelayed clock, before sa, and closes with sa} 730 4590 0 0 0.15 0.15 {}
C {pg_inv.sym} 1040 4530 0 0 {name=xscd2}
C {lab_pin.sym} 960 4470 0 0 {name=l357 lab=sc2_n}
C {lab_pin.sym} 960 4490 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 960 4510 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1120 4470 0 1 {name=l360 lab=sc2}
C {pg_inv.sym} 1300 4530 0 0 {name=xscb2}
C {lab_pin.sym} 1220 4470 0 0 {name=l361 lab=sc2}
C {lab_pin.sym} 1220 4490 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 1220 4510 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1380 4470 0 1 {name=l364 lab=sc2_b}
C {pg_aoi31.sym} 1560 4530 0 0 {name=xsa2}
C {lab_pin.sym} 1480 4470 0 0 {name=l365 lab=late_match_clock_b}
C {lab_pin.sym} 1480 4490 0 0 {name=l366 lab=b}
C {lab_pin.sym} 1480 4510 0 0 {name=l367 lab=close_clock_b}
C {lab_pin.sym} 1480 4530 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 1480 4550 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1480 4570 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 1640 4470 0 1 {name=l371 lab=sa2_n}
C {pg_driver.sym} 1820 4530 0 0 {name=xsad2}
C {lab_pin.sym} 1740 4470 0 0 {name=l372 lab=sa2_n}
C {lab_pin.sym} 1740 4490 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1740 4510 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1900 4470 0 1 {name=l375 lab=sa2}
C {pg_inv.sym} 2080 4530 0 0 {name=xsab2}
C {lab_pin.sym} 2000 4470 0 0 {name=l376 lab=sa2}
C {lab_pin.sym} 2000 4490 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 2000 4510 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 2160 4470 0 1 {name=l379 lab=sa2_b}
C {pg_aoi31.sym} 0 4830 0 0 {name=xsb2}
C {lab_pin.sym} -80 4770 0 0 {name=l384 lab=late_match_clock}
C {lab_pin.sym} -80 4790 0 0 {name=l385 lab=a}
C {lab_pin.sym} -80 4810 0 0 {name=l386 lab=sb_enable2}
C {lab_pin.sym} -80 4830 0 0 {name=l387 lab=vss}
C {lab_pin.sym} -80 4850 0 0 {name=l388 lab=vdd}
C {lab_pin.sym} -80 4870 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 80 4770 0 1 {name=l390 lab=sb2_n}
C {pg_driver.sym} 260 4830 0 0 {name=xsbd2}
C {lab_pin.sym} 180 4770 0 0 {name=l391 lab=sb2_n}
C {lab_pin.sym} 180 4790 0 0 {name=l392 lab=vdd}
C {lab_pin.sym} 180 4810 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 340 4770 0 1 {name=l394 lab=sb2}
C {pg_inv.sym} 520 4830 0 0 {name=xsbb2}
C {lab_pin.sym} 440 4770 0 0 {name=l395 lab=sb2}
C {lab_pin.sym} 440 4790 0 0 {name=l396 lab=vdd}
C {lab_pin.sym} 440 4810 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 600 4770 0 1 {name=l398 lab=sb2_b}
C {capa.sym} 1000 5130 0 0 {name=cw_lat2 m=1 value=3f}
C {lab_pin.sym} 1000 5100 0 0 {name=l447 lab=lat2}
C {lab_pin.sym} 1000 5160 0 0 {name=l448 lab=vss}
C {capa.sym} 1100 5130 0 0 {name=cw_sa2 m=1 value=3f}
C {lab_pin.sym} 1100 5100 0 0 {name=l449 lab=sa2}
C {lab_pin.sym} 1100 5160 0 0 {name=l450 lab=vss}
C {capa.sym} 1200 5130 0 0 {name=cw_sc2 m=1 value=3f}
C {lab_pin.sym} 1200 5100 0 0 {name=l451 lab=sc2}
C {lab_pin.sym} 1200 5160 0 0 {name=l452 lab=vss}
C {capa.sym} 1300 5130 0 0 {name=cw_sb2 m=1 value=3f}
C {lab_pin.sym} 1300 5100 0 0 {name=l453 lab=sb2}
C {lab_pin.sym} 1300 5160 0 0 {name=l454 lab=vss}
T {channel 3} 0 5380 0 0 0.3 0.3 {}
C {pg_aoi31.sym} 0 5530 0 0 {name=xlat3}
C {lab_pin.sym} -80 5470 0 0 {name=l455 lab=strobe_match}
C {lab_pin.sym} -80 5490 0 0 {name=l456 lab=a_n}
C {lab_pin.sym} -80 5510 0 0 {name=l457 lab=strobe_end_b}
C {lab_pin.sym} -80 5530 0 0 {name=l458 lab=vss}
C {lab_pin.sym} -80 5550 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} -80 5570 0 0 {name=l460 lab=vss}
C {lab_pin.sym} 80 5470 0 1 {name=l461 lab=strobe3_n}
C {pg_driver.sym} 260 5530 0 0 {name=xlatd3}
C {lab_pin.sym} 180 5470 0 0 {name=l462 lab=strobe3_n}
C {lab_pin.sym} 180 5490 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 180 5510 0 0 {name=l464 lab=vss}
C {lab_pin.sym} 340 5470 0 1 {name=l465 lab=lat3}
C {pg_nand3.sym} 520 5530 0 0 {name=xrst3}
C {lab_pin.sym} 440 5470 0 0 {name=l466 lab=strobe_clock}
C {lab_pin.sym} 440 5490 0 0 {name=l467 lab=a_n}
C {lab_pin.sym} 440 5510 0 0 {name=l468 lab=reset_clock_b}
C {lab_pin.sym} 440 5530 0 0 {name=l469 lab=vdd}
C {lab_pin.sym} 440 5550 0 0 {name=l470 lab=vss}
C {lab_pin.sym} 600 5470 0 1 {name=l471 lab=rst3}
C {pg_nand3.sym} 780 5530 0 0 {name=xsc3}
C {lab_pin.sym} 700 5470 0 0 {name=l472 lab=ck}
C {lab_pin.sym} 700 5490 0 0 {name=l473 lab=a_n}
C {lab_pin.sym} 700 5510 0 0 {name=l474 lab=close_clock}
C {lab_pin.sym} 700 5530 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 700 5550 0 0 {name=l476 lab=vss}
C {lab_pin.sym} 860 5470 0 1 {name=l477 lab=sc3_n}
T {opens on the undelayed clock, before sa, and closes with sa} 730 5590 0 0 0.15 0.15 {}
C {pg_inv.sym} 1040 5530 0 0 {name=xscd3}
C {lab_pin.sym} 960 5470 0 0 {name=l478 lab=sc3_n}
C {lab_pin.sym} 960 5490 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 960 5510 0 0 {name=l480 lab=vss}
C {lab_pin.sym} 1120 5470 0 1 {name=l481 lab=sc3}
C {pg_inv.sym} 1300 5530 0 0 {name=xscb3}
C {lab_pin.sym} 1220 5470 0 0 {name=l482 lab=sc3}
C {lab_pin.sym} 1220 5490 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 1220 5510 0 0 {name=l484 lab=vss}
C {lab_pin.sym} 1380 5470 0 1 {name=l485 lab=sc3_b}
C {pg_aoi31.sym} 1560 5530 0 0 {name=xsa3}
C {lab_pin.sym} 1480 5470 0 0 {name=l486 lab=match_clock}
C {lab_pin.sym} 1480 5490 0 0 {name=l487 lab=a_n}
C {lab_pin.sym} 1480 5510 0 0 {name=l488 lab=close_clock}
C {lab_pin.sym} 1480 5530 0 0 {name=l489 lab=vss}
C {lab_pin.sym} 1480 5550 0 0 {name=l490 lab=vdd}
C {lab_pin.sym} 1480 5570 0 0 {name=l491 lab=vss}
C {lab_pin.sym} 1640 5470 0 1 {name=l492 lab=sa3_n}
C {pg_driver.sym} 1820 5530 0 0 {name=xsad3}
C {lab_pin.sym} 1740 5470 0 0 {name=l493 lab=sa3_n}
C {lab_pin.sym} 1740 5490 0 0 {name=l494 lab=vdd}
C {lab_pin.sym} 1740 5510 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 1900 5470 0 1 {name=l496 lab=sa3}
C {pg_inv.sym} 2080 5530 0 0 {name=xsab3}
C {lab_pin.sym} 2000 5470 0 0 {name=l497 lab=sa3}
C {lab_pin.sym} 2000 5490 0 0 {name=l498 lab=vdd}
C {lab_pin.sym} 2000 5510 0 0 {name=l499 lab=vss}
C {lab_pin.sym} 2160 5470 0 1 {name=l500 lab=sa3_b}
C {pg_aoi31.sym} 0 5830 0 0 {name=xsb3}
C {lab_pin.sym} -80 5770 0 0 {name=l505 lab=match_clock_b}
C {lab_pin.sym} -80 5790 0 0 {name=l506 lab=b}
C {lab_pin.sym} -80 5810 0 0 {name=l507 lab=sb_enable3}
C {lab_pin.sym} -80 5830 0 0 {name=l508 lab=vss}
C {lab_pin.sym} -80 5850 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} -80 5870 0 0 {name=l510 lab=vss}
C {lab_pin.sym} 80 5770 0 1 {name=l511 lab=sb3_n}
C {pg_driver.sym} 260 5830 0 0 {name=xsbd3}
C {lab_pin.sym} 180 5770 0 0 {name=l512 lab=sb3_n}
C {lab_pin.sym} 180 5790 0 0 {name=l513 lab=vdd}
C {lab_pin.sym} 180 5810 0 0 {name=l514 lab=vss}
C {lab_pin.sym} 340 5770 0 1 {name=l515 lab=sb3}
C {pg_inv.sym} 520 5830 0 0 {name=xsbb3}
C {lab_pin.sym} 440 5770 0 0 {name=l516 lab=sb3}
C {lab_pin.sym} 440 5790 0 0 {name=l517 lab=vdd}
C {lab_pin.sym} 440 5810 0 0 {name=l518 lab=vss}
C {lab_pin.sym} 600 5770 0 1 {name=l519 lab=sb3_b}
C {capa.sym} 1000 6130 0 0 {name=cw_lat3 m=1 value=3f}
C {lab_pin.sym} 1000 6100 0 0 {name=l568 lab=lat3}
C {lab_pin.sym} 1000 6160 0 0 {name=l569 lab=vss}
C {capa.sym} 1100 6130 0 0 {name=cw_sa3 m=1 value=3f}
C {lab_pin.sym} 1100 6100 0 0 {name=l570 lab=sa3}
C {lab_pin.sym} 1100 6160 0 0 {name=l571 lab=vss}
C {capa.sym} 1200 6130 0 0 {name=cw_sc3 m=1 value=3f}
C {lab_pin.sym} 1200 6100 0 0 {name=l572 lab=sc3}
C {lab_pin.sym} 1200 6160 0 0 {name=l573 lab=vss}
C {capa.sym} 1300 6130 0 0 {name=cw_sb3 m=1 value=3f}
C {lab_pin.sym} 1300 6100 0 0 {name=l574 lab=sb3}
C {lab_pin.sym} 1300 6160 0 0 {name=l575 lab=vss}
T {late clocks for channel 2 and the balancing differentiator} 0 6550 0 0 0.3 0.3 {}
T {channel 2 and the fourth differentiator switch on clocks about 3 ns later, so no switch on venv moves while a channel's plate is cut off} 60 6590 0 0 0.2 0.2 {}
T {each late edge set keeps its own sa to sb interval of exactly three slots} 60 6620 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 6730 0 0 {name=xlated}
C {lab_pin.sym} -80 6670 0 0 {name=l576 lab=ck}
C {lab_pin.sym} -80 6690 0 0 {name=l577 lab=vdd}
C {lab_pin.sym} -80 6710 0 0 {name=l578 lab=vss}
C {lab_pin.sym} 80 6670 0 1 {name=l579 lab=late_tap_in}
C {sky130_fd_pr/res_high_po.sym} 260 6730 0 0 {name=Rlate W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 6700 0 0 {name=l580 lab=late_tap_in}
C {lab_pin.sym} 260 6760 0 0 {name=l581 lab=late_tap_rc}
C {lab_pin.sym} 240 6730 0 0 {name=l582 lab=vss}
T {RC of about 3.3 ns, poly and MIM like the other taps; L = 118 leaves 3.1 ns on both sides at ff_hot and ff_hot_low} 290 6770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 6730 0 0 {name=Clate model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 6700 0 0 {name=l583 lab=late_tap_rc}
C {lab_pin.sym} 460 6760 0 0 {name=l584 lab=vss}
C {pg_stacked_inv.sym} 660 6730 0 0 {name=xlatet}
C {lab_pin.sym} 580 6670 0 0 {name=l585 lab=late_tap_rc}
C {lab_pin.sym} 580 6690 0 0 {name=l586 lab=vdd}
C {lab_pin.sym} 580 6710 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 740 6670 0 1 {name=l588 lab=late_tap_out}
C {pg_inv.sym} 920 6730 0 0 {name=xlateo1}
C {lab_pin.sym} 840 6670 0 0 {name=l589 lab=late_tap_out}
C {lab_pin.sym} 840 6690 0 0 {name=l590 lab=vdd}
C {lab_pin.sym} 840 6710 0 0 {name=l591 lab=vss}
C {lab_pin.sym} 1000 6670 0 1 {name=l592 lab=late_clock_b}
C {pg_inv.sym} 1180 6730 0 0 {name=xlateo2}
C {lab_pin.sym} 1100 6670 0 0 {name=l593 lab=late_clock_b}
C {lab_pin.sym} 1100 6690 0 0 {name=l594 lab=vdd}
C {lab_pin.sym} 1100 6710 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 1260 6670 0 1 {name=l596 lab=late_clock}
C {pg_long_inv.sym} 1440 6730 0 0 {name=xlm0}
C {lab_pin.sym} 1360 6670 0 0 {name=l597 lab=late_clock}
C {lab_pin.sym} 1360 6690 0 0 {name=l598 lab=vdd}
C {lab_pin.sym} 1360 6710 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 1520 6670 0 1 {name=l600 lab=late_match_delay0}
C {pg_long_inv.sym} 1700 6730 0 0 {name=xlm1}
C {lab_pin.sym} 1620 6670 0 0 {name=l601 lab=late_match_delay0}
C {lab_pin.sym} 1620 6690 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 1620 6710 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 1780 6670 0 1 {name=l604 lab=late_match_delay1}
C {pg_long_inv.sym} 1960 6730 0 0 {name=xlm2}
C {lab_pin.sym} 1880 6670 0 0 {name=l605 lab=late_match_delay1}
C {lab_pin.sym} 1880 6690 0 0 {name=l606 lab=vdd}
C {lab_pin.sym} 1880 6710 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 2040 6670 0 1 {name=l608 lab=late_match_delay2}
C {pg_driver.sym} 2220 6730 0 0 {name=xlm3}
C {lab_pin.sym} 2140 6670 0 0 {name=l609 lab=late_match_delay2}
C {lab_pin.sym} 2140 6690 0 0 {name=l610 lab=vdd}
C {lab_pin.sym} 2140 6710 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 2300 6670 0 1 {name=l612 lab=late_match_clock}
C {capa.sym} 260 7030 0 0 {name=cw_late_ckm m=1 value=5f}
C {lab_pin.sym} 260 7000 0 0 {name=l617 lab=late_match_clock}
C {lab_pin.sym} 260 7060 0 0 {name=l618 lab=vss}
C {capa.sym} 360 7030 0 0 {name=cw_late_ckmb m=1 value=5f}
C {lab_pin.sym} 360 7000 0 0 {name=l619 lab=late_match_clock_b}
C {lab_pin.sym} 360 7060 0 0 {name=l620 lab=vss}
C {pg_inv.sym} 460 7030 0 0 {name=xlatewd}
C {lab_pin.sym} 380 6970 0 0 {name=l621 lab=late_clock}
C {lab_pin.sym} 380 6990 0 0 {name=l622 lab=vdd}
C {lab_pin.sym} 380 7010 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 540 6970 0 1 {name=l624 lab=late_strobe_tap_in}
C {sky130_fd_pr/res_high_po.sym} 720 7030 0 0 {name=Rlatew W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 7000 0 0 {name=l625 lab=late_strobe_tap_in}
C {lab_pin.sym} 720 7060 0 0 {name=l626 lab=late_strobe_tap_rc}
C {lab_pin.sym} 700 7030 0 0 {name=l627 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 7030 0 0 {name=Clatew model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 7000 0 0 {name=l628 lab=late_strobe_tap_rc}
C {lab_pin.sym} 920 7060 0 0 {name=l629 lab=vss}
C {pg_stacked_inv.sym} 1120 7030 0 0 {name=xlatewt}
C {lab_pin.sym} 1040 6970 0 0 {name=l630 lab=late_strobe_tap_rc}
C {lab_pin.sym} 1040 6990 0 0 {name=l631 lab=vdd}
C {lab_pin.sym} 1040 7010 0 0 {name=l632 lab=vss}
C {lab_pin.sym} 1200 6970 0 1 {name=l633 lab=late_strobe_tap_out}
C {pg_inv.sym} 1380 7030 0 0 {name=xlatewo1}
C {lab_pin.sym} 1300 6970 0 0 {name=l634 lab=late_strobe_tap_out}
C {lab_pin.sym} 1300 6990 0 0 {name=l635 lab=vdd}
C {lab_pin.sym} 1300 7010 0 0 {name=l636 lab=vss}
C {lab_pin.sym} 1460 6970 0 1 {name=l637 lab=late_strobe_clock_b}
C {pg_inv.sym} 1640 7030 0 0 {name=xlatewo2}
C {lab_pin.sym} 1560 6970 0 0 {name=l638 lab=late_strobe_clock_b}
C {lab_pin.sym} 1560 6990 0 0 {name=l639 lab=vdd}
C {lab_pin.sym} 1560 7010 0 0 {name=l640 lab=vss}
C {lab_pin.sym} 1720 6970 0 1 {name=l641 lab=late_strobe_clock}
C {pg_long_inv.sym} 1900 7030 0 0 {name=xlwm0}
C {lab_pin.sym} 1820 6970 0 0 {name=l642 lab=late_strobe_clock_b}
C {lab_pin.sym} 1820 6990 0 0 {name=l643 lab=vdd}
C {lab_pin.sym} 1820 7010 0 0 {name=l644 lab=vss}
C {lab_pin.sym} 1980 6970 0 1 {name=l645 lab=late_strobe_delay0}
C {pg_long_inv.sym} 2160 7030 0 0 {name=xlwm1}
C {lab_pin.sym} 2080 6970 0 0 {name=l646 lab=late_strobe_delay0}
C {lab_pin.sym} 2080 6990 0 0 {name=l647 lab=vdd}
C {lab_pin.sym} 2080 7010 0 0 {name=l648 lab=vss}
C {lab_pin.sym} 2240 6970 0 1 {name=l649 lab=late_strobe_delay1}
C {pg_long_inv.sym} 0 7330 0 0 {name=xlwm2}
C {lab_pin.sym} -80 7270 0 0 {name=l650 lab=late_strobe_delay1}
C {lab_pin.sym} -80 7290 0 0 {name=l651 lab=vdd}
C {lab_pin.sym} -80 7310 0 0 {name=l652 lab=vss}
C {lab_pin.sym} 80 7270 0 1 {name=l653 lab=late_strobe_match}
C {pg_inv.sym} 260 7330 0 0 {name=xlwm3}
C {lab_pin.sym} 180 7270 0 0 {name=l654 lab=late_strobe_match}
C {lab_pin.sym} 180 7290 0 0 {name=l655 lab=vdd}
C {lab_pin.sym} 180 7310 0 0 {name=l656 lab=vss}
C {lab_pin.sym} 340 7270 0 1 {name=l657 lab=late_strobe_match_b}
T {sb enables} 0 7580 0 0 0.3 0.3 {}
T {sb closes 9 ns into its slot like sa, so no sb closing falls on another channel's opening at the slot edge} 60 7620 0 0 0.2 0.2 {}
T {hold keeps sb open, sa and sc run as in reception} 60 7650 0 0 0.2 0.2 {}
C {pg_nor2.sym} 0 7760 0 0 {name=xsbe1}
C {lab_pin.sym} -80 7700 0 0 {name=l658 lab=hold1}
C {lab_pin.sym} -80 7720 0 0 {name=l659 lab=close_clock}
C {lab_pin.sym} -80 7740 0 0 {name=l660 lab=vdd}
C {lab_pin.sym} -80 7760 0 0 {name=l661 lab=vss}
C {lab_pin.sym} 80 7700 0 1 {name=l662 lab=sb_enable1}
C {pg_nor2.sym} 260 7760 0 0 {name=xsbe2}
C {lab_pin.sym} 180 7700 0 0 {name=l663 lab=hold2}
C {lab_pin.sym} 180 7720 0 0 {name=l664 lab=close_clock_b}
C {lab_pin.sym} 180 7740 0 0 {name=l665 lab=vdd}
C {lab_pin.sym} 180 7760 0 0 {name=l666 lab=vss}
C {lab_pin.sym} 340 7700 0 1 {name=l667 lab=sb_enable2}
C {pg_nor2.sym} 520 7760 0 0 {name=xsbe3}
C {lab_pin.sym} 440 7700 0 0 {name=l668 lab=hold3}
C {lab_pin.sym} 440 7720 0 0 {name=l669 lab=close_clock}
C {lab_pin.sym} 440 7740 0 0 {name=l670 lab=vdd}
C {lab_pin.sym} 440 7760 0 0 {name=l671 lab=vss}
C {lab_pin.sym} 600 7700 0 1 {name=l672 lab=sb_enable3}
T {balancing differentiator} 0 8010 0 0 0.3 0.3 {}
T {samples in slot 3 and differentiates in slot 2 on the late clocks, never held} 60 8050 0 0 0.2 0.2 {}
C {pg_aoi31.sym} 0 8160 0 0 {name=xsa4}
C {lab_pin.sym} -80 8100 0 0 {name=l673 lab=late_match_clock_b}
C {lab_pin.sym} -80 8120 0 0 {name=l674 lab=b_n}
C {lab_pin.sym} -80 8140 0 0 {name=l675 lab=close_clock_b}
C {lab_pin.sym} -80 8160 0 0 {name=l676 lab=vss}
C {lab_pin.sym} -80 8180 0 0 {name=l677 lab=vdd}
C {lab_pin.sym} -80 8200 0 0 {name=l678 lab=vss}
C {lab_pin.sym} 80 8100 0 1 {name=l679 lab=sa4_n}
C {pg_driver.sym} 260 8160 0 0 {name=xsad4}
C {lab_pin.sym} 180 8100 0 0 {name=l680 lab=sa4_n}
C {lab_pin.sym} 180 8120 0 0 {name=l681 lab=vdd}
C {lab_pin.sym} 180 8140 0 0 {name=l682 lab=vss}
C {lab_pin.sym} 340 8100 0 1 {name=l683 lab=sa4}
C {pg_inv.sym} 520 8160 0 0 {name=xsab4}
C {lab_pin.sym} 440 8100 0 0 {name=l684 lab=sa4}
C {lab_pin.sym} 440 8120 0 0 {name=l685 lab=vdd}
C {lab_pin.sym} 440 8140 0 0 {name=l686 lab=vss}
C {lab_pin.sym} 600 8100 0 1 {name=l687 lab=sa4_b}
C {pg_nand3.sym} 780 8160 0 0 {name=xsc4}
C {lab_pin.sym} 700 8100 0 0 {name=l688 lab=late_clock_n}
C {lab_pin.sym} 700 8120 0 0 {name=l689 lab=b_n}
C {lab_pin.sym} 700 8140 0 0 {name=l690 lab=close_clock_b}
C {lab_pin.sym} 700 8160 0 0 {name=l691 lab=vdd}
C {lab_pin.sym} 700 8180 0 0 {name=l692 lab=vss}
C {lab_pin.sym} 860 8100 0 1 {name=l693 lab=sc4_n}
C {pg_inv.sym} 1040 8160 0 0 {name=xscd4}
C {lab_pin.sym} 960 8100 0 0 {name=l694 lab=sc4_n}
C {lab_pin.sym} 960 8120 0 0 {name=l695 lab=vdd}
C {lab_pin.sym} 960 8140 0 0 {name=l696 lab=vss}
C {lab_pin.sym} 1120 8100 0 1 {name=l697 lab=sc4}
C {pg_inv.sym} 1300 8160 0 0 {name=xscb4}
C {lab_pin.sym} 1220 8100 0 0 {name=l698 lab=sc4}
C {lab_pin.sym} 1220 8120 0 0 {name=l699 lab=vdd}
C {lab_pin.sym} 1220 8140 0 0 {name=l700 lab=vss}
C {lab_pin.sym} 1380 8100 0 1 {name=l701 lab=sc4_b}
C {pg_aoi31.sym} 1560 8160 0 0 {name=xsb4}
C {lab_pin.sym} 1480 8100 0 0 {name=l702 lab=late_match_clock}
C {lab_pin.sym} 1480 8120 0 0 {name=l703 lab=a_n}
C {lab_pin.sym} 1480 8140 0 0 {name=l704 lab=close_clock}
C {lab_pin.sym} 1480 8160 0 0 {name=l705 lab=vss}
C {lab_pin.sym} 1480 8180 0 0 {name=l706 lab=vdd}
C {lab_pin.sym} 1480 8200 0 0 {name=l707 lab=vss}
C {lab_pin.sym} 1640 8100 0 1 {name=l708 lab=sb4_n}
C {pg_driver.sym} 1820 8160 0 0 {name=xsbd4}
C {lab_pin.sym} 1740 8100 0 0 {name=l709 lab=sb4_n}
C {lab_pin.sym} 1740 8120 0 0 {name=l710 lab=vdd}
C {lab_pin.sym} 1740 8140 0 0 {name=l711 lab=vss}
C {lab_pin.sym} 1900 8100 0 1 {name=l712 lab=sb4}
C {pg_inv.sym} 2080 8160 0 0 {name=xsbb4}
C {lab_pin.sym} 2000 8100 0 0 {name=l713 lab=sb4}
C {lab_pin.sym} 2000 8120 0 0 {name=l714 lab=vdd}
C {lab_pin.sym} 2000 8140 0 0 {name=l715 lab=vss}
C {lab_pin.sym} 2160 8100 0 1 {name=l716 lab=sb4_b}
C {capa.sym} 2340 8160 0 0 {name=cw_sa4 m=1 value=3f}
C {lab_pin.sym} 2340 8130 0 0 {name=l717 lab=sa4}
C {lab_pin.sym} 2340 8190 0 0 {name=l718 lab=vss}
C {capa.sym} 0 8460 0 0 {name=cw_sc4 m=1 value=3f}
C {lab_pin.sym} 0 8430 0 0 {name=l719 lab=sc4}
C {lab_pin.sym} 0 8490 0 0 {name=l720 lab=vss}
C {capa.sym} 100 8460 0 0 {name=cw_sb4 m=1 value=3f}
C {lab_pin.sym} 100 8430 0 0 {name=l721 lab=sb4}
C {lab_pin.sym} 100 8490 0 0 {name=l722 lab=vss}
T {late clock from ckn} 0 8740 0 0 0.3 0.3 {}
T {sa of a late channel opens on late_ckmb and sb on late_ckm, and both falling edges come from a rising RC node, so the tap's rise-fall difference leaves the interval} 60 8780 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 8890 0 0 {name=xlbd}
C {lab_pin.sym} -80 8830 0 0 {name=l723 lab=ckn}
C {lab_pin.sym} -80 8850 0 0 {name=l724 lab=vdd}
C {lab_pin.sym} -80 8870 0 0 {name=l725 lab=vss}
C {lab_pin.sym} 80 8830 0 1 {name=l726 lab=late_n_tap_in}
C {sky130_fd_pr/res_high_po.sym} 260 8890 0 0 {name=Rlateb W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 8860 0 0 {name=l727 lab=late_n_tap_in}
C {lab_pin.sym} 260 8920 0 0 {name=l728 lab=late_n_tap_rc}
C {lab_pin.sym} 240 8890 0 0 {name=l729 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 8890 0 0 {name=Clateb model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 8860 0 0 {name=l730 lab=late_n_tap_rc}
C {lab_pin.sym} 460 8920 0 0 {name=l731 lab=vss}
C {pg_stacked_inv.sym} 660 8890 0 0 {name=xlbt}
C {lab_pin.sym} 580 8830 0 0 {name=l732 lab=late_n_tap_rc}
C {lab_pin.sym} 580 8850 0 0 {name=l733 lab=vdd}
C {lab_pin.sym} 580 8870 0 0 {name=l734 lab=vss}
C {lab_pin.sym} 740 8830 0 1 {name=l735 lab=late_n_tap_out}
C {pg_inv.sym} 920 8890 0 0 {name=xlbo1}
C {lab_pin.sym} 840 8830 0 0 {name=l736 lab=late_n_tap_out}
C {lab_pin.sym} 840 8850 0 0 {name=l737 lab=vdd}
C {lab_pin.sym} 840 8870 0 0 {name=l738 lab=vss}
C {lab_pin.sym} 1000 8830 0 1 {name=l739 lab=late_clock_nb}
C {pg_inv.sym} 1180 8890 0 0 {name=xlbo2}
C {lab_pin.sym} 1100 8830 0 0 {name=l740 lab=late_clock_nb}
C {lab_pin.sym} 1100 8850 0 0 {name=l741 lab=vdd}
C {lab_pin.sym} 1100 8870 0 0 {name=l742 lab=vss}
C {lab_pin.sym} 1260 8830 0 1 {name=l743 lab=late_clock_n}
C {pg_long_inv.sym} 1440 8890 0 0 {name=xlmb0}
C {lab_pin.sym} 1360 8830 0 0 {name=l744 lab=late_clock_n}
C {lab_pin.sym} 1360 8850 0 0 {name=l745 lab=vdd}
C {lab_pin.sym} 1360 8870 0 0 {name=l746 lab=vss}
C {lab_pin.sym} 1520 8830 0 1 {name=l747 lab=late_match_b_delay0}
C {pg_long_inv.sym} 1700 8890 0 0 {name=xlmb1}
C {lab_pin.sym} 1620 8830 0 0 {name=l748 lab=late_match_b_delay0}
C {lab_pin.sym} 1620 8850 0 0 {name=l749 lab=vdd}
C {lab_pin.sym} 1620 8870 0 0 {name=l750 lab=vss}
C {lab_pin.sym} 1780 8830 0 1 {name=l751 lab=late_match_b_delay1}
C {pg_long_inv.sym} 1960 8890 0 0 {name=xlmb2}
C {lab_pin.sym} 1880 8830 0 0 {name=l752 lab=late_match_b_delay1}
C {lab_pin.sym} 1880 8850 0 0 {name=l753 lab=vdd}
C {lab_pin.sym} 1880 8870 0 0 {name=l754 lab=vss}
C {lab_pin.sym} 2040 8830 0 1 {name=l755 lab=late_match_b_delay2}
C {pg_driver.sym} 2220 8890 0 0 {name=xlmb3}
C {lab_pin.sym} 2140 8830 0 0 {name=l756 lab=late_match_b_delay2}
C {lab_pin.sym} 2140 8850 0 0 {name=l757 lab=vdd}
C {lab_pin.sym} 2140 8870 0 0 {name=l758 lab=vss}
C {lab_pin.sym} 2300 8830 0 1 {name=l759 lab=late_match_clock_b}
