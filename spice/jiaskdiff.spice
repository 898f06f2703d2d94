* jiaskdiff: envelope detector, phase generator, core and calibration logic

.subckt jiaskdiff vinp vinn ibias vref clk rst_n thr0 thr1 thr2 thr3 data cal_done trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 vdd_hv vdd vss

xenv vinp vinn ibias venv vdd_hv vss env_det

xpg clk rst_n hold1 hold2 hold3 sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 slot_clk slot0 rst_sync_n vdd vss
+ phase_gen

xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2 sa3
+ sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sb1 sb1_b sa3 sa3_b sb1 sb1_b tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
+ tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4 tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0
+ tn3_1 tn3_2 tn3_3 tn3_4 half dec1 dec2 dec3 vdd vss jiaskdiff_core

* logic inputs, each net loaded by a kit buffer
xbi_slot_clk slot_clk vss vss vdd vdd lslot_clk_a sky130_fd_sc_hd__buf_1
xbi_rst_sync_n rst_sync_n vss vss vdd vdd lrst_n_a sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd lslot0_a sky130_fd_sc_hd__buf_1
xbi_dec1 dec1 vss vss vdd vdd ldec1_a sky130_fd_sc_hd__buf_1
xbi_dec2 dec2 vss vss vdd vdd ldec2_a sky130_fd_sc_hd__buf_1
xbi_dec3 dec3 vss vss vdd vdd ldec3_a sky130_fd_sc_hd__buf_1
xbi_thr0 thr0 vss vss vdd vdd lthr0_a sky130_fd_sc_hd__buf_1
xbi_thr1 thr1 vss vss vdd vdd lthr1_a sky130_fd_sc_hd__buf_1
xbi_thr2 thr2 vss vss vdd vdd lthr2_a sky130_fd_sc_hd__buf_1
xbi_thr3 thr3 vss vss vdd vdd lthr3_a sky130_fd_sc_hd__buf_1
aadc [ lslot_clk_a lrst_n_a lslot0_a ldec1_a ldec2_a ldec3_a lthr0_a lthr1_a lthr2_a lthr3_a ] [
+ lslot_clk lrst_n lslot0 ldec1 ldec2 ldec3 lthr0 lthr1 lthr2 lthr3 ] logic_in
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

* calibration and decision logic, with the bench's models demod_logic (Verilator) and demod_status (Icarus);
* the second copy gives the status outputs that do not fit the first one's output vector
alogic [ lthr3 lthr2 lthr1 lthr0 ldec3 ldec2 ldec1 lslot0 lrst_n lslot_clk ] [ ltn3_4 ltn3_3 ltn3_2
+ ltn3_1 ltn3_0 ltp3_4 ltp3_3 ltp3_2 ltp3_1 ltp3_0 ltn2_4 ltn2_3 ltn2_2 ltn2_1 ltn2_0 ltp2_4 ltp2_3
+ ltp2_2 ltp2_1 ltp2_0 ltn1_4 ltn1_3 ltn1_2 ltn1_1 ltn1_0 ltp1_4 ltp1_3 ltp1_2 ltp1_1 ltp1_0 ldata ]
+ demod_logic
astatus [ lthr3 lthr2 lthr1 lthr0 ldec3 ldec2 ldec1 lslot0 lrst_n lslot_clk ] [ ltrim3_4 ltrim3_3
+ ltrim3_2 ltrim3_1 ltrim3_0 ltrim2_4 ltrim2_3 ltrim2_2 ltrim2_1 ltrim2_0 ltrim1_4 ltrim1_3 ltrim1_2
+ ltrim1_1 ltrim1_0 lhalf lhold3 lhold2 lhold1 lcal_done ] demod_status

* logic outputs through kit buffers
adac [ ltn3_4 ltn3_3 ltn3_2 ltn3_1 ltn3_0 ltp3_4 ltp3_3 ltp3_2 ltp3_1 ltp3_0 ltn2_4 ltn2_3 ltn2_2
+ ltn2_1 ltn2_0 ltp2_4 ltp2_3 ltp2_2 ltp2_1 ltp2_0 ltn1_4 ltn1_3 ltn1_2 ltn1_1 ltn1_0 ltp1_4 ltp1_3
+ ltp1_2 ltp1_1 ltp1_0 lhalf lhold3 lhold2 lhold1 ltrim3_4 ltrim3_3 ltrim3_2 ltrim3_1 ltrim3_0
+ ltrim2_4 ltrim2_3 ltrim2_2 ltrim2_1 ltrim2_0 ltrim1_4 ltrim1_3 ltrim1_2 ltrim1_1 ltrim1_0
+ lcal_done ldata ] [ tn3_4_d tn3_3_d tn3_2_d tn3_1_d tn3_0_d tp3_4_d tp3_3_d tp3_2_d tp3_1_d
+ tp3_0_d tn2_4_d tn2_3_d tn2_2_d tn2_1_d tn2_0_d tp2_4_d tp2_3_d tp2_2_d tp2_1_d tp2_0_d tn1_4_d
+ tn1_3_d tn1_2_d tn1_1_d tn1_0_d tp1_4_d tp1_3_d tp1_2_d tp1_1_d tp1_0_d half_d hold3_d hold2_d
+ hold1_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d
+ trim2_0_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d cal_done_d data_d ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)
xbo_tn3_4 tn3_4_d vss vss vdd vdd tn3_4 sky130_fd_sc_hd__buf_1
xbo_tn3_3 tn3_3_d vss vss vdd vdd tn3_3 sky130_fd_sc_hd__buf_1
xbo_tn3_2 tn3_2_d vss vss vdd vdd tn3_2 sky130_fd_sc_hd__buf_1
xbo_tn3_1 tn3_1_d vss vss vdd vdd tn3_1 sky130_fd_sc_hd__buf_1
xbo_tn3_0 tn3_0_d vss vss vdd vdd tn3_0 sky130_fd_sc_hd__buf_1
xbo_tp3_4 tp3_4_d vss vss vdd vdd tp3_4 sky130_fd_sc_hd__buf_1
xbo_tp3_3 tp3_3_d vss vss vdd vdd tp3_3 sky130_fd_sc_hd__buf_1
xbo_tp3_2 tp3_2_d vss vss vdd vdd tp3_2 sky130_fd_sc_hd__buf_1
xbo_tp3_1 tp3_1_d vss vss vdd vdd tp3_1 sky130_fd_sc_hd__buf_1
xbo_tp3_0 tp3_0_d vss vss vdd vdd tp3_0 sky130_fd_sc_hd__buf_1
xbo_tn2_4 tn2_4_d vss vss vdd vdd tn2_4 sky130_fd_sc_hd__buf_1
xbo_tn2_3 tn2_3_d vss vss vdd vdd tn2_3 sky130_fd_sc_hd__buf_1
xbo_tn2_2 tn2_2_d vss vss vdd vdd tn2_2 sky130_fd_sc_hd__buf_1
xbo_tn2_1 tn2_1_d vss vss vdd vdd tn2_1 sky130_fd_sc_hd__buf_1
xbo_tn2_0 tn2_0_d vss vss vdd vdd tn2_0 sky130_fd_sc_hd__buf_1
xbo_tp2_4 tp2_4_d vss vss vdd vdd tp2_4 sky130_fd_sc_hd__buf_1
xbo_tp2_3 tp2_3_d vss vss vdd vdd tp2_3 sky130_fd_sc_hd__buf_1
xbo_tp2_2 tp2_2_d vss vss vdd vdd tp2_2 sky130_fd_sc_hd__buf_1
xbo_tp2_1 tp2_1_d vss vss vdd vdd tp2_1 sky130_fd_sc_hd__buf_1
xbo_tp2_0 tp2_0_d vss vss vdd vdd tp2_0 sky130_fd_sc_hd__buf_1
xbo_tn1_4 tn1_4_d vss vss vdd vdd tn1_4 sky130_fd_sc_hd__buf_1
xbo_tn1_3 tn1_3_d vss vss vdd vdd tn1_3 sky130_fd_sc_hd__buf_1
xbo_tn1_2 tn1_2_d vss vss vdd vdd tn1_2 sky130_fd_sc_hd__buf_1
xbo_tn1_1 tn1_1_d vss vss vdd vdd tn1_1 sky130_fd_sc_hd__buf_1
xbo_tn1_0 tn1_0_d vss vss vdd vdd tn1_0 sky130_fd_sc_hd__buf_1
xbo_tp1_4 tp1_4_d vss vss vdd vdd tp1_4 sky130_fd_sc_hd__buf_1
xbo_tp1_3 tp1_3_d vss vss vdd vdd tp1_3 sky130_fd_sc_hd__buf_1
xbo_tp1_2 tp1_2_d vss vss vdd vdd tp1_2 sky130_fd_sc_hd__buf_1
xbo_tp1_1 tp1_1_d vss vss vdd vdd tp1_1 sky130_fd_sc_hd__buf_1
xbo_tp1_0 tp1_0_d vss vss vdd vdd tp1_0 sky130_fd_sc_hd__buf_1
xbo_half half_d vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xbo_hold3 hold3_d vss vss vdd vdd hold3 sky130_fd_sc_hd__buf_1
xbo_hold2 hold2_d vss vss vdd vdd hold2 sky130_fd_sc_hd__buf_1
xbo_hold1 hold1_d vss vss vdd vdd hold1 sky130_fd_sc_hd__buf_1
xbo_trim3_4 trim3_4_d vss vss vdd vdd trim3_4 sky130_fd_sc_hd__buf_1
xbo_trim3_3 trim3_3_d vss vss vdd vdd trim3_3 sky130_fd_sc_hd__buf_1
xbo_trim3_2 trim3_2_d vss vss vdd vdd trim3_2 sky130_fd_sc_hd__buf_1
xbo_trim3_1 trim3_1_d vss vss vdd vdd trim3_1 sky130_fd_sc_hd__buf_1
xbo_trim3_0 trim3_0_d vss vss vdd vdd trim3_0 sky130_fd_sc_hd__buf_1
xbo_trim2_4 trim2_4_d vss vss vdd vdd trim2_4 sky130_fd_sc_hd__buf_1
xbo_trim2_3 trim2_3_d vss vss vdd vdd trim2_3 sky130_fd_sc_hd__buf_1
xbo_trim2_2 trim2_2_d vss vss vdd vdd trim2_2 sky130_fd_sc_hd__buf_1
xbo_trim2_1 trim2_1_d vss vss vdd vdd trim2_1 sky130_fd_sc_hd__buf_1
xbo_trim2_0 trim2_0_d vss vss vdd vdd trim2_0 sky130_fd_sc_hd__buf_1
xbo_trim1_4 trim1_4_d vss vss vdd vdd trim1_4 sky130_fd_sc_hd__buf_1
xbo_trim1_3 trim1_3_d vss vss vdd vdd trim1_3 sky130_fd_sc_hd__buf_1
xbo_trim1_2 trim1_2_d vss vss vdd vdd trim1_2 sky130_fd_sc_hd__buf_1
xbo_trim1_1 trim1_1_d vss vss vdd vdd trim1_1 sky130_fd_sc_hd__buf_1
xbo_trim1_0 trim1_0_d vss vss vdd vdd trim1_0 sky130_fd_sc_hd__buf_1
xbo_cal_done cal_done_d vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1
xbo_data data_d vss vss vdd vdd data sky130_fd_sc_hd__buf_1

* estimated wire loads
cw_slot_clk slot_clk vss 15f
cw_slot0 slot0 vss 15f
cw_rst_sync_n rst_sync_n vss 15f
cw_venv venv vss 15f

.ends
