* jiaskdiff_core: three differentiator and comparator channels, drawn as one block

.subckt jiaskdiff_core venv vref
+ sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1
+ sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2
+ sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3
+ sa4 sa4_b sb4 sb4_b sc4 sc4_b
+ tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
+ tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4
+ tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0 tn3_1 tn3_2 tn3_3 tn3_4
+ half dec1 dec2 dec3 vdd vss

* channel 1
xdiff1 venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b vdiff1 vdum1 vdd vss sc_diff
xcomp1 vdiff1 vdum1 lat1 rst1 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
+ half dec1 vdd vss latch_comp

* channel 2
xdiff2 venv vref sa2 sa2_b sb2 sb2_b sc2 sc2_b vdiff2 vdum2 vdd vss sc_diff
xcomp2 vdiff2 vdum2 lat2 rst2 tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4
+ half dec2 vdd vss latch_comp

* channel 3
xdiff3 venv vref sa3 sa3_b sb3 sb3_b sc3 sc3_b vdiff3 vdum3 vdd vss sc_diff
xcomp3 vdiff3 vdum3 lat3 rst3 tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0 tn3_1 tn3_2 tn3_3 tn3_4
+ half dec3 vdd vss latch_comp

* load balance: a fourth differentiator without comparator samples in slot 3 and differentiates in slot 2,
* so venv carries one sampling and one differentiating Cs in every slot
xdiff4 venv vref sa4 sa4_b sb4 sb4_b sc4 sc4_b vdiff4 vdum4 vdd vss sc_diff
xcin4 vdiff4 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcdum4 vdum4 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* vref decoupling, 5 pF in four 25 um squares
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* no wire loads: the extracted netlist (signoff extract signoff/core.toml) carries the drawn wiring

.ends
