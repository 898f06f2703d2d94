* one channel behind env_det with an unmodulated carrier
* offset.py adds the title, models and cells, sets amp, delta, hold, t and half, and runs the search

.param period=73.75n
.param mag='abs(t)'

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhv vdd_hv 0 {vdd_hv}

* carrier, stepped by delta after the second sample slot
* both inputs sit at the full-wave mean at time zero, so the operating point starts the envelope settled
bcarp carp 0 v = time > 0 ? ({amp} + {delta}*min(max((time - 192.5n)/2n, 0), 1)) * max(sin(2*pi*time/{period}), 0) : {amp}/pi
bcarn carn 0 v = time > 0 ? ({amp} + {delta}*min(max((time - 192.5n)/2n, 0), 1)) * max(-sin(2*pi*time/{period}), 0) : {amp}/pi
rcarp carp vinp 1k
rcarn carn vinn 1k

* bias and reference
iib vdd_hv ibias 2u
vref vref_s 0 0.9
rref vref_s vref 1k
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* channel under test
xenv vinp vinn ibias venv vdd_hv vss env_det
xdiff venv vref sa sa_b sb sb_b sc sc_b vdiff vdum vdd vss sc_diff
xcomp vdiff vdum lat rst tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 half dec vdd vss latch_comp
xload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_2
cw_venv venv vss 25f
cw_dec dec vss 10f

* phase sources, to be replaced by phase_gen
* slot 0 samples (sa, sc), slots 1 and 2 hold, slot 3 differentiates (sb); sc opens first and sa 0.5 ns later,
* sb opens on the clock phase at which sa opened, lat rises 2.2 ns later with the outer plate floating,
* then sa and sc close for the next sample
* hold = 1 keeps sb open; sa and sc switch as in reception, so calibration sees reception without a signal
vsa sa_s 0 pulse(0 {vdd} 6n 1n 1n 30.275n 147.5n)
vsb sb_s 0 pulse(0 {vdd*(1 - hold)} 112.6n 1n 1n 34.3n 147.5n)
vsc sc_s 0 pulse(0 {vdd} 6n 1n 1n 29.775n 147.5n)
vlat lat_s 0 pulse(0 {vdd} 150.1n 1n 1n 18n 147.5n)
vrst rst_s 0 pulse({vdd} 0 149.1n 1n 1n 20n 147.5n)
xbsa sa_s vss vss vdd vdd sa sky130_fd_sc_hd__buf_2
xisa sa_s vss vss vdd vdd sa_b sky130_fd_sc_hd__inv_2
xbsb sb_s vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
xisb sb_s vss vss vdd vdd sb_b sky130_fd_sc_hd__inv_2
xbsc sc_s vss vss vdd vdd sc sky130_fd_sc_hd__buf_2
xisc sc_s vss vss vdd vdd sc_b sky130_fd_sc_hd__inv_2
xblat lat_s vss vss vdd vdd lat sky130_fd_sc_hd__buf_2
xbrst rst_s vss vss vdd vdd rst sky130_fd_sc_hd__buf_2

* the rest of the core's venv load: channels 2 and 3 one and two slots later, and the balancing fourth
* differentiator, whose comparator inputs are 15 fF
vsa2 sa2_s 0 pulse(0 {vdd} 42.875n 1n 1n 30.275n 147.5n)
vsb2 sb2_s 0 pulse(0 {vdd*(1 - hold)} 2.225n 1n 1n 34.05n 147.5n)
vsc2 sc2_s 0 pulse(0 {vdd} 42.875n 1n 1n 29.775n 147.5n)
vsa3 sa3_s 0 pulse(0 {vdd} 79.75n 1n 1n 30.275n 147.5n)
vsb3 sb3_s 0 pulse(0 {vdd*(1 - hold)} 39.1n 1n 1n 34.05n 147.5n)
vsc3 sc3_s 0 pulse(0 {vdd} 79.75n 1n 1n 29.775n 147.5n)
xbsa2 sa2_s vss vss vdd vdd sa2 sky130_fd_sc_hd__buf_2
xisa2 sa2_s vss vss vdd vdd sa2_b sky130_fd_sc_hd__inv_2
xbsb2 sb2_s vss vss vdd vdd sb2 sky130_fd_sc_hd__buf_2
xisb2 sb2_s vss vss vdd vdd sb2_b sky130_fd_sc_hd__inv_2
xbsc2 sc2_s vss vss vdd vdd sc2 sky130_fd_sc_hd__buf_2
xisc2 sc2_s vss vss vdd vdd sc2_b sky130_fd_sc_hd__inv_2
xbsa3 sa3_s vss vss vdd vdd sa3 sky130_fd_sc_hd__buf_2
xisa3 sa3_s vss vss vdd vdd sa3_b sky130_fd_sc_hd__inv_2
xbsb3 sb3_s vss vss vdd vdd sb3 sky130_fd_sc_hd__buf_2
xisb3 sb3_s vss vss vdd vdd sb3_b sky130_fd_sc_hd__inv_2
xbsc3 sc3_s vss vss vdd vdd sc3 sky130_fd_sc_hd__buf_2
xisc3 sc3_s vss vss vdd vdd sc3_b sky130_fd_sc_hd__inv_2
xdiff2 venv vref sa2 sa2_b sb2 sb2_b sc2 sc2_b vdiff2 vdum2 vdd vss sc_diff
xdiff3 venv vref sa3 sa3_b sb3 sb3_b sc3 sc3_b vdiff3 vdum3 vdd vss sc_diff
xdiff4 venv vref sb sb_b sa3 sa3_b sb sb_b vdiff4 vdum4 vdd vss sc_diff
xcin2 vdiff2 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcdum2 vdum2 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcin3 vdiff3 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcdum3 vdum3 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcin4 vdiff4 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xcdum4 vdum4 vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75

* trim and half unit, signed trim t as sign and magnitude
vtp0 tp0_s 0 {vdd*(t > 0)*(floor(mag) - 2*floor(mag/2))}
vtp1 tp1_s 0 {vdd*(t > 0)*(floor(mag/2) - 2*floor(mag/4))}
vtp2 tp2_s 0 {vdd*(t > 0)*(floor(mag/4) - 2*floor(mag/8))}
vtp3 tp3_s 0 {vdd*(t > 0)*(floor(mag/8) - 2*floor(mag/16))}
vtp4 tp4_s 0 {vdd*(t > 0)*(floor(mag/16) - 2*floor(mag/32))}
vtn0 tn0_s 0 {vdd*(t < 0)*(floor(mag) - 2*floor(mag/2))}
vtn1 tn1_s 0 {vdd*(t < 0)*(floor(mag/2) - 2*floor(mag/4))}
vtn2 tn2_s 0 {vdd*(t < 0)*(floor(mag/4) - 2*floor(mag/8))}
vtn3 tn3_s 0 {vdd*(t < 0)*(floor(mag/8) - 2*floor(mag/16))}
vtn4 tn4_s 0 {vdd*(t < 0)*(floor(mag/16) - 2*floor(mag/32))}
vhalf half_s 0 {vdd*half}
xbtp0 tp0_s vss vss vdd vdd tp0 sky130_fd_sc_hd__buf_2
xbtp1 tp1_s vss vss vdd vdd tp1 sky130_fd_sc_hd__buf_2
xbtp2 tp2_s vss vss vdd vdd tp2 sky130_fd_sc_hd__buf_2
xbtp3 tp3_s vss vss vdd vdd tp3 sky130_fd_sc_hd__buf_2
xbtp4 tp4_s vss vss vdd vdd tp4 sky130_fd_sc_hd__buf_2
xbtn0 tn0_s vss vss vdd vdd tn0 sky130_fd_sc_hd__buf_2
xbtn1 tn1_s vss vss vdd vdd tn1 sky130_fd_sc_hd__buf_2
xbtn2 tn2_s vss vss vdd vdd tn2 sky130_fd_sc_hd__buf_2
xbtn3 tn3_s vss vss vdd vdd tn3 sky130_fd_sc_hd__buf_2
xbtn4 tn4_s vss vss vdd vdd tn4 sky130_fd_sc_hd__buf_2
xbhalf half_s vss vss vdd vdd half sky130_fd_sc_hd__buf_2
