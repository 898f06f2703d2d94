* sources and loads of the prbs and power benches around the whole demodulator

.param fc = 13.56e6
.param tclk = {1/fc}
.param trel = 400n
.param amp_low = {amp*(1-index)/(1+index)}
* threshold code: 8 at 10% index, 9.4 to 18.6 mV over the corners, 4.4 mV or more below the least
* input (doc/notes/threshold_code.md); 3 at 2.56%
.param thrcode = {index > 0.05 ? 8 : 3}

* supplies and reference ramped from zero
vdd vdd 0 pwl(0 0 100n {vdd})
vhv vdd_hv 0 pwl(0 0 100n {vdd_hv})
vss vss 0 0
vrefs vref_s 0 pwl(0 0 150n 0.9)
rref vref_s vref 1k
ibias vdd_hv ibias 2u

* carrier, antiphase half-wave rectified, 1 kohm sources
bp srcp 0 v = (amp_low + (amp - amp_low) * v(bits)) * max(0, sin(2 * pi * fc * time))
bn srcn 0 v = (amp_low + (amp - amp_low) * v(bits)) * max(0, -sin(2 * pi * fc * time))
rp srcp vinp 1k
rn srcn vinn 1k

* clock, reset and threshold through kit buffers
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
xbrst rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
vthr0 thr0_s 0 {vdd * (thrcode - 2 * floor(thrcode / 2))}
vthr1 thr1_s 0 {vdd * (floor(thrcode / 2) - 2 * floor(thrcode / 4))}
vthr2 thr2_s 0 {vdd * (floor(thrcode / 4) - 2 * floor(thrcode / 8))}
vthr3 thr3_s 0 {vdd * floor(thrcode / 8)}
xbthr0 thr0_s vss vss vdd vdd thr0 sky130_fd_sc_hd__buf_1
xbthr1 thr1_s vss vss vdd vdd thr1 sky130_fd_sc_hd__buf_1
xbthr2 thr2_s vss vss vdd vdd thr2 sky130_fd_sc_hd__buf_1
xbthr3 thr3_s vss vss vdd vdd thr3 sky130_fd_sc_hd__buf_1

xdut vinp vinn ibias vref clk rst_n thr0 thr1 thr2 thr3 data cal_done
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vdd_hv vdd vss jiaskdiff

* loads of the outputs
cdata data vss 20f
ccal cal_done vss 20f
