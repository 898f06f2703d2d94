offset bench: trim search and trip points of the three comparators in reception

.param fc = 13.56e6
.param tclk = {1/fc}
.param trel = 80n

* models, cells, conditions and the envelope source, written by benches/offset.py
.include offset_settings.inc

* supplies and reference
vdd vdd 0 {vdd}
vhv vdd_hv 0 {vdd_hv}
vss vss 0 0
vrefs vref_s 0 0.9
rref vref_s vref 1k

* carrier level from the controller, in steps of dstep around amp
blevel level 0 v = (v(lv0) + 2*v(lv1) + 4*v(lv2) + 8*v(lv3) + 16*v(lv4) + 32*v(lv5) + 64*v(lv6)
+ + 128*v(lv7) + 256*v(lv8) + 512*v(lv9) + 1024*v(lv10) - 2048*v(lv11)) / {vdd}

* clock and reset through kit buffers
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
xbrst rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1

* phase generator and core
xpg clk rst_n hold1 hold2 hold3 sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b
+ slot_clk slot0 rst_sync_n vdd vss phase_gen
xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2
+ sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b
+ tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
+ tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4
+ tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0 tn3_1 tn3_2 tn3_3 tn3_4
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core

* logic inputs, each net loaded by a kit buffer as in the top level
xbi_slot_clk slot_clk vss vss vdd vdd lslot_clk_a sky130_fd_sc_hd__buf_1
xbi_rst_sync_n rst_sync_n vss vss vdd vdd lrst_n_a sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd lslot0_a sky130_fd_sc_hd__buf_1
xbi_dec1 dec1 vss vss vdd vdd ldec1_a sky130_fd_sc_hd__buf_1
xbi_dec2 dec2 vss vss vdd vdd ldec2_a sky130_fd_sc_hd__buf_1
xbi_dec3 dec3 vss vss vdd vdd ldec3_a sky130_fd_sc_hd__buf_1
aadc [ clk lat1 lslot_clk_a lrst_n_a lslot0_a ldec3_a ldec2_a ldec1_a ]
+ [ dclk dlat1 lslot_clk lrst_n lslot0 ldec3 ldec2 ldec1 ] logic_in
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

* calibration logic with the bench's carrier controller; the logic's own outputs carry its 8 ns delay
abench [ dclk dlat1 lslot_clk lrst_n lslot0 ldec3 ldec2 ldec1 ]
+ [ ltn3_4 ltn3_3 ltn3_2 ltn3_1 ltn3_0 ltp3_4 ltp3_3 ltp3_2 ltp3_1 ltp3_0
+ ltn2_4 ltn2_3 ltn2_2 ltn2_1 ltn2_0 ltp2_4 ltp2_3 ltp2_2 ltp2_1 ltp2_0
+ ltn1_4 ltn1_3 ltn1_2 ltn1_1 ltn1_0 ltp1_4 ltp1_3 ltp1_2 ltp1_1 ltp1_0
+ llv11 llv10 llv9 llv8 llv7 llv6 llv5 llv4 llv3 llv2 llv1 llv0
+ ldone lraw lactive lcal_done lhalf lhold3 lhold2 lhold1 ] offset_logic
.model offset_logic d_cosim simulation="ivlng" sim_args=["offset_bench"] delay=10p irreversible=2

* logic outputs through kit buffers
adac [ ltn3_4 ltn3_3 ltn3_2 ltn3_1 ltn3_0 ltp3_4 ltp3_3 ltp3_2 ltp3_1 ltp3_0
+ ltn2_4 ltn2_3 ltn2_2 ltn2_1 ltn2_0 ltp2_4 ltp2_3 ltp2_2 ltp2_1 ltp2_0
+ ltn1_4 ltn1_3 ltn1_2 ltn1_1 ltn1_0 ltp1_4 ltp1_3 ltp1_2 ltp1_1 ltp1_0 lhalf lhold3 lhold2 lhold1 ]
+ [ tn3_4_d tn3_3_d tn3_2_d tn3_1_d tn3_0_d tp3_4_d tp3_3_d tp3_2_d tp3_1_d tp3_0_d
+ tn2_4_d tn2_3_d tn2_2_d tn2_1_d tn2_0_d tp2_4_d tp2_3_d tp2_2_d tp2_1_d tp2_0_d
+ tn1_4_d tn1_3_d tn1_2_d tn1_1_d tn1_0_d tp1_4_d tp1_3_d tp1_2_d tp1_1_d tp1_0_d
+ half_d hold3_d hold2_d hold1_d ] logic_out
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

* the controller's level and stage flags
abench_out [ llv11 llv10 llv9 llv8 llv7 llv6 llv5 llv4 llv3 llv2 llv1 llv0 ldone lraw lactive lcal_done ]
+ [ lv11 lv10 lv9 lv8 lv7 lv6 lv5 lv4 lv3 lv2 lv1 lv0 done raw active cal_done ] level_out
.model level_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n)

* estimated wire loads of the top level
cw_slot_clk slot_clk vss 15f
cw_slot0 slot0 vss 15f
cw_rst_sync_n rst_sync_n vss 15f
cw_venv venv vss 15f

.control
set num_threads=1
option klu
* default tolerance: with a ballast unit on each outer plate the strobe inputs at reltol 1e-3 and 1e-4
* agree within 0.3 mV (doc/notes/offset_bench.md)
* xspice bridges lower trtol to 1 by default; keep the usual 7
set xtrtol=7
save vdd lat1 lat2 lat3 dec1 dec2 dec3 hold1 cal_done active raw done
+ xcore.vdiff1 xcore.vdum1 xcore.vdiff2 xcore.vdum2 xcore.vdiff3 xcore.vdum3
stop when v(done) > 0.5
tran 0.1n 12u 0 0.5n

let vmid = v(vdd)[0] / 2
let vlow = v(vdd)[0] / 10
set vmid = "$&vmid"
set vlow = "$&vlow"
let t_end = time[length(time) - 1]
echo "offset_end $&t_end"

* stage edges
let t_cal = -1
let t_hold = -1
let t_active = -1
let t_raw = -1
let t_rawstart = -1
let t_done = -1
meas tran t_cal when v(cal_done)=$vmid rise=1
meas tran t_hold when v(hold1)=$vmid fall=1
meas tran t_active when v(active)=$vmid rise=1
* a residual-only run has no raw stage
let raw_seen = vecmax(v(raw))
if raw_seen > vmid
  meas tran t_raw when v(raw)=$vmid rise=1
  meas tran t_rawstart when v(active)=$vmid rise=2
end
meas tran t_done when v(done)=$vlow rise=1
echo "offset_stage $&t_cal $&t_hold $&t_active $&t_raw $&t_rawstart $&t_done"

* every strobe: its time, the comparator input 0.5 ns before it, ahead of the kick-back, and the decision
* 20 ns after it
let input1 = v(xcore.vdiff1) - v(xcore.vdum1)
let input2 = v(xcore.vdiff2) - v(xcore.vdum2)
let input3 = v(xcore.vdiff3) - v(xcore.vdum3)
let channel = 1
while channel <= 3
  set channel = "$&channel"
  let count = 1
  let strobe = 0
  while strobe + 180n < t_end
    set count = "$&count"
    let strobe = -1
    meas tran strobe when v(lat$channel)=$vlow rise=$count
    if strobe < 0
      echo "offset_failed strobe $channel $count"
      break
    end
    let before = strobe - 0.5n
    let input = 1e3
    meas tran input find input$channel at=$&before
    let after = strobe + 20n
    let decision = -1
    meas tran decision find v(dec$channel) at=$&after
    echo "offset_strobe $channel $&strobe $&input $&decision"
    let count = count + 1
  end
  let channel = channel + 1
end
echo "offset_done"
.endc
.end
