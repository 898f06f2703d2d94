* jiaskdiff: envelope detector, phase generator, core and calibration logic

.subckt jiaskdiff vinp vinn ibias vref clk rst_n thr0 thr1 thr2 thr3 data cal_done trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 vdd_hv vdd vss

xenv vinp vinn ibias venv vdd_hv vss env_det

xpg clk rst_n hold1 hold2 hold3 sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b slot_clk slot0
+ rst_sync_n vdd vss phase_gen

xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2 sa3
+ sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
+ tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4 tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0
+ tn3_1 tn3_2 tn3_3 tn3_4 half dec1 dec2 dec3 vdd vss jiaskdiff_core

* calibration and decision logic, whose view each testbench supplies
xlogic slot_clk rst_sync_n slot0 dec1 dec2 dec3 thr0 thr1 thr2 thr3 data cal_done trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 hold1 hold2 hold3 half tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4 tp2_0
+ tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4 tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0 tn3_1
+ tn3_2 tn3_3 tn3_4 vdd vss demod_logic

* estimated wire loads
cw_slot_clk slot_clk vss 15f
cw_slot0 slot0 vss 15f
cw_rst_sync_n rst_sync_n vss 15f
cw_venv venv vss 15f

.ends
