* demod_logic as two d_cosim copies behind bridges and kit buffers, for the prbs and power benches,
* whose decks define the models demod_cosim (Verilator) and demod_status (Icarus)

.subckt demod_logic slot_clk rst_n slot0 decision_0 decision_1 decision_2 thr_0 thr_1 thr_2 thr_3
+ data cal_done trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 hold_0 hold_1 hold_2 half trim_pos1_0 trim_pos1_1
+ trim_pos1_2 trim_pos1_3 trim_pos1_4 trim_neg1_0 trim_neg1_1 trim_neg1_2 trim_neg1_3 trim_neg1_4
+ trim_pos2_0 trim_pos2_1 trim_pos2_2 trim_pos2_3 trim_pos2_4 trim_neg2_0 trim_neg2_1 trim_neg2_2
+ trim_neg2_3 trim_neg2_4 trim_pos3_0 trim_pos3_1 trim_pos3_2 trim_pos3_3 trim_pos3_4 trim_neg3_0
+ trim_neg3_1 trim_neg3_2 trim_neg3_3 trim_neg3_4 vdd vss

* inputs, each loaded by a kit buffer
xbi_slot_clk slot_clk vss vss vdd vdd slot_clk_b sky130_fd_sc_hd__buf_1
xbi_rst_n rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd slot0_b sky130_fd_sc_hd__buf_1
xbi_decision_0 decision_0 vss vss vdd vdd decision_0_b sky130_fd_sc_hd__buf_1
xbi_decision_1 decision_1 vss vss vdd vdd decision_1_b sky130_fd_sc_hd__buf_1
xbi_decision_2 decision_2 vss vss vdd vdd decision_2_b sky130_fd_sc_hd__buf_1
xbi_thr_0 thr_0 vss vss vdd vdd thr_0_b sky130_fd_sc_hd__buf_1
xbi_thr_1 thr_1 vss vss vdd vdd thr_1_b sky130_fd_sc_hd__buf_1
xbi_thr_2 thr_2 vss vss vdd vdd thr_2_b sky130_fd_sc_hd__buf_1
xbi_thr_3 thr_3 vss vss vdd vdd thr_3_b sky130_fd_sc_hd__buf_1
aadc [ slot_clk_b rst_n_b slot0_b decision_0_b decision_1_b decision_2_b thr_0_b thr_1_b thr_2_b
+ thr_3_b ] [ slot_clk_d rst_n_d slot0_d decision_0_d decision_1_d decision_2_d thr_0_d thr_1_d
+ thr_2_d thr_3_d ] logic_in
* one switching level, so that neither copy ever reads an unknown input. Verilator keeps its old value
* on x while Icarus takes it, and a slow slot clock edge then counted twice in the Icarus copy.
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* the Verilator shim places at most 31 output bits correctly. The Icarus copy gives the status outputs,
* and data again for the bench's check of the two copies.
alogic [ thr_3_d thr_2_d thr_1_d thr_0_d decision_2_d decision_1_d decision_0_d slot0_d rst_n_d
+ slot_clk_d ] [ trim_neg3_4_d trim_neg3_3_d trim_neg3_2_d trim_neg3_1_d trim_neg3_0_d trim_pos3_4_d
+ trim_pos3_3_d trim_pos3_2_d trim_pos3_1_d trim_pos3_0_d trim_neg2_4_d trim_neg2_3_d trim_neg2_2_d
+ trim_neg2_1_d trim_neg2_0_d trim_pos2_4_d trim_pos2_3_d trim_pos2_2_d trim_pos2_1_d trim_pos2_0_d
+ trim_neg1_4_d trim_neg1_3_d trim_neg1_2_d trim_neg1_1_d trim_neg1_0_d trim_pos1_4_d trim_pos1_3_d
+ trim_pos1_2_d trim_pos1_1_d trim_pos1_0_d data_d ] demod_cosim
astatus [ thr_3_d thr_2_d thr_1_d thr_0_d decision_2_d decision_1_d decision_0_d slot0_d rst_n_d
+ slot_clk_d ] [ data_status_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d
+ trim2_2_d trim2_1_d trim2_0_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d half_d hold_2_d
+ hold_1_d hold_0_d cal_done_d ] demod_status

* outputs through kit buffers
adac [ trim_neg3_4_d trim_neg3_3_d trim_neg3_2_d trim_neg3_1_d trim_neg3_0_d trim_pos3_4_d
+ trim_pos3_3_d trim_pos3_2_d trim_pos3_1_d trim_pos3_0_d trim_neg2_4_d trim_neg2_3_d trim_neg2_2_d
+ trim_neg2_1_d trim_neg2_0_d trim_pos2_4_d trim_pos2_3_d trim_pos2_2_d trim_pos2_1_d trim_pos2_0_d
+ trim_neg1_4_d trim_neg1_3_d trim_neg1_2_d trim_neg1_1_d trim_neg1_0_d trim_pos1_4_d trim_pos1_3_d
+ trim_pos1_2_d trim_pos1_1_d trim_pos1_0_d data_d data_status_d trim3_4_d trim3_3_d trim3_2_d
+ trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d trim1_4_d trim1_3_d
+ trim1_2_d trim1_1_d trim1_0_d half_d hold_2_d hold_1_d hold_0_d cal_done_d ] [ trim_neg3_4_a
+ trim_neg3_3_a trim_neg3_2_a trim_neg3_1_a trim_neg3_0_a trim_pos3_4_a trim_pos3_3_a trim_pos3_2_a
+ trim_pos3_1_a trim_pos3_0_a trim_neg2_4_a trim_neg2_3_a trim_neg2_2_a trim_neg2_1_a trim_neg2_0_a
+ trim_pos2_4_a trim_pos2_3_a trim_pos2_2_a trim_pos2_1_a trim_pos2_0_a trim_neg1_4_a trim_neg1_3_a
+ trim_neg1_2_a trim_neg1_1_a trim_neg1_0_a trim_pos1_4_a trim_pos1_3_a trim_pos1_2_a trim_pos1_1_a
+ trim_pos1_0_a data_a data_status_a trim3_4_a trim3_3_a trim3_2_a trim3_1_a trim3_0_a trim2_4_a
+ trim2_3_a trim2_2_a trim2_1_a trim2_0_a trim1_4_a trim1_3_a trim1_2_a trim1_1_a trim1_0_a half_a
+ hold_2_a hold_1_a hold_0_a cal_done_a ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)
xbo_trim_neg3_4 trim_neg3_4_a vss vss vdd vdd trim_neg3_4 sky130_fd_sc_hd__buf_1
xbo_trim_neg3_3 trim_neg3_3_a vss vss vdd vdd trim_neg3_3 sky130_fd_sc_hd__buf_1
xbo_trim_neg3_2 trim_neg3_2_a vss vss vdd vdd trim_neg3_2 sky130_fd_sc_hd__buf_1
xbo_trim_neg3_1 trim_neg3_1_a vss vss vdd vdd trim_neg3_1 sky130_fd_sc_hd__buf_1
xbo_trim_neg3_0 trim_neg3_0_a vss vss vdd vdd trim_neg3_0 sky130_fd_sc_hd__buf_1
xbo_trim_pos3_4 trim_pos3_4_a vss vss vdd vdd trim_pos3_4 sky130_fd_sc_hd__buf_1
xbo_trim_pos3_3 trim_pos3_3_a vss vss vdd vdd trim_pos3_3 sky130_fd_sc_hd__buf_1
xbo_trim_pos3_2 trim_pos3_2_a vss vss vdd vdd trim_pos3_2 sky130_fd_sc_hd__buf_1
xbo_trim_pos3_1 trim_pos3_1_a vss vss vdd vdd trim_pos3_1 sky130_fd_sc_hd__buf_1
xbo_trim_pos3_0 trim_pos3_0_a vss vss vdd vdd trim_pos3_0 sky130_fd_sc_hd__buf_1
xbo_trim_neg2_4 trim_neg2_4_a vss vss vdd vdd trim_neg2_4 sky130_fd_sc_hd__buf_1
xbo_trim_neg2_3 trim_neg2_3_a vss vss vdd vdd trim_neg2_3 sky130_fd_sc_hd__buf_1
xbo_trim_neg2_2 trim_neg2_2_a vss vss vdd vdd trim_neg2_2 sky130_fd_sc_hd__buf_1
xbo_trim_neg2_1 trim_neg2_1_a vss vss vdd vdd trim_neg2_1 sky130_fd_sc_hd__buf_1
xbo_trim_neg2_0 trim_neg2_0_a vss vss vdd vdd trim_neg2_0 sky130_fd_sc_hd__buf_1
xbo_trim_pos2_4 trim_pos2_4_a vss vss vdd vdd trim_pos2_4 sky130_fd_sc_hd__buf_1
xbo_trim_pos2_3 trim_pos2_3_a vss vss vdd vdd trim_pos2_3 sky130_fd_sc_hd__buf_1
xbo_trim_pos2_2 trim_pos2_2_a vss vss vdd vdd trim_pos2_2 sky130_fd_sc_hd__buf_1
xbo_trim_pos2_1 trim_pos2_1_a vss vss vdd vdd trim_pos2_1 sky130_fd_sc_hd__buf_1
xbo_trim_pos2_0 trim_pos2_0_a vss vss vdd vdd trim_pos2_0 sky130_fd_sc_hd__buf_1
xbo_trim_neg1_4 trim_neg1_4_a vss vss vdd vdd trim_neg1_4 sky130_fd_sc_hd__buf_1
xbo_trim_neg1_3 trim_neg1_3_a vss vss vdd vdd trim_neg1_3 sky130_fd_sc_hd__buf_1
xbo_trim_neg1_2 trim_neg1_2_a vss vss vdd vdd trim_neg1_2 sky130_fd_sc_hd__buf_1
xbo_trim_neg1_1 trim_neg1_1_a vss vss vdd vdd trim_neg1_1 sky130_fd_sc_hd__buf_1
xbo_trim_neg1_0 trim_neg1_0_a vss vss vdd vdd trim_neg1_0 sky130_fd_sc_hd__buf_1
xbo_trim_pos1_4 trim_pos1_4_a vss vss vdd vdd trim_pos1_4 sky130_fd_sc_hd__buf_1
xbo_trim_pos1_3 trim_pos1_3_a vss vss vdd vdd trim_pos1_3 sky130_fd_sc_hd__buf_1
xbo_trim_pos1_2 trim_pos1_2_a vss vss vdd vdd trim_pos1_2 sky130_fd_sc_hd__buf_1
xbo_trim_pos1_1 trim_pos1_1_a vss vss vdd vdd trim_pos1_1 sky130_fd_sc_hd__buf_1
xbo_trim_pos1_0 trim_pos1_0_a vss vss vdd vdd trim_pos1_0 sky130_fd_sc_hd__buf_1
xbo_data data_a vss vss vdd vdd data sky130_fd_sc_hd__buf_1
xbo_trim3_4 trim3_4_a vss vss vdd vdd trim3_4 sky130_fd_sc_hd__buf_1
xbo_trim3_3 trim3_3_a vss vss vdd vdd trim3_3 sky130_fd_sc_hd__buf_1
xbo_trim3_2 trim3_2_a vss vss vdd vdd trim3_2 sky130_fd_sc_hd__buf_1
xbo_trim3_1 trim3_1_a vss vss vdd vdd trim3_1 sky130_fd_sc_hd__buf_1
xbo_trim3_0 trim3_0_a vss vss vdd vdd trim3_0 sky130_fd_sc_hd__buf_1
xbo_trim2_4 trim2_4_a vss vss vdd vdd trim2_4 sky130_fd_sc_hd__buf_1
xbo_trim2_3 trim2_3_a vss vss vdd vdd trim2_3 sky130_fd_sc_hd__buf_1
xbo_trim2_2 trim2_2_a vss vss vdd vdd trim2_2 sky130_fd_sc_hd__buf_1
xbo_trim2_1 trim2_1_a vss vss vdd vdd trim2_1 sky130_fd_sc_hd__buf_1
xbo_trim2_0 trim2_0_a vss vss vdd vdd trim2_0 sky130_fd_sc_hd__buf_1
xbo_trim1_4 trim1_4_a vss vss vdd vdd trim1_4 sky130_fd_sc_hd__buf_1
xbo_trim1_3 trim1_3_a vss vss vdd vdd trim1_3 sky130_fd_sc_hd__buf_1
xbo_trim1_2 trim1_2_a vss vss vdd vdd trim1_2 sky130_fd_sc_hd__buf_1
xbo_trim1_1 trim1_1_a vss vss vdd vdd trim1_1 sky130_fd_sc_hd__buf_1
xbo_trim1_0 trim1_0_a vss vss vdd vdd trim1_0 sky130_fd_sc_hd__buf_1
xbo_half half_a vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xbo_hold_2 hold_2_a vss vss vdd vdd hold_2 sky130_fd_sc_hd__buf_1
xbo_hold_1 hold_1_a vss vss vdd vdd hold_1 sky130_fd_sc_hd__buf_1
xbo_hold_0 hold_0_a vss vss vdd vdd hold_0 sky130_fd_sc_hd__buf_1
xbo_cal_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1

.ends
