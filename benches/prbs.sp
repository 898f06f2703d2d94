prbs bench: whole demodulator from power-up, calibration, PRBS5 and runs of equal bits

.model demod_logic d_cosim simulation="$ROOT/build/cosim/demod_cosim.so" delay=8n
.model demod_status d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/demod_status"] delay=8n irreversible=2
.include $ROOT/spice/core.spice
.include $ROOT/spice/jiaskdiff.spice
.include $ROOT/benches/prbs_bits.inc

.param fc = 13.56e6
.param tclk = {1/fc}
.param trel = 400n
.param amp_low = {amp*(1-index)/(1+index)}
.param thrcode = {index > 0.05 ? 12 : 3}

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

.control
set num_threads=1
option klu
* xspice bridges lower trtol to 1 by default, which made this run four times slower; keep the usual 7
set xtrtol=7
save data cal_done rst_n xdut.venv xdut.xcore.vdiff1 xdut.xcore.vdum1 xdut.xcore.vdiff2 xdut.xcore.vdum2
+ xdut.xcore.vdiff3 xdut.xcore.vdum3 xdut.lat1 xdut.lat2 xdut.lat3
tran 0.1n 13.6u 0 0.5n
meas tran t_release when v(rst_n)=0.8 rise=1
meas tran t_cal when v(cal_done)=0.8 rise=1
let cal_cycles = (t_cal - t_release) * 13.56e6
echo "cal_cycles = $&cal_cycles"
wrdata data.txt v(data)
wrdata venv.txt v(xdut.venv)
wrdata strobes.txt v(xdut.lat1) v(xdut.lat2) v(xdut.lat3)
wrdata vdiff.txt v(xdut.xcore.vdiff1)-v(xdut.xcore.vdum1) v(xdut.xcore.vdiff2)-v(xdut.xcore.vdum2) v(xdut.xcore.vdiff3)-v(xdut.xcore.vdum3)
.endc
.end
