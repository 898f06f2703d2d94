prbs bench: whole demodulator from power-up, calibration, PRBS5 and runs of equal bits at every slot offset

.model demod_cosim d_cosim simulation="$ROOT/build/cosim/demod_cosim.so" delay=8n
.model demod_status d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/demod_status"] delay=8n irreversible=2
.include $ROOT/spice/core.spice
.include $ROOT/spice/jiaskdiff.spice
.include $ROOT/benches/logic_cosim.spice
.include $ROOT/benches/prbs_bits.inc
.include $ROOT/benches/prbs_sources.inc

.control
set num_threads=1
option klu
* xspice bridges lower trtol to 1 by default, which made this run four times slower; keep the usual 7
set xtrtol=7
save data cal_done rst_n xdut.venv xdut.xcore.vdiff1 xdut.xcore.vdum1 xdut.xcore.vdiff2 xdut.xcore.vdum2
+ xdut.xcore.vdiff3 xdut.xcore.vdum3 xdut.lat1 xdut.lat2 xdut.lat3 xdut.dec1 xdut.dec2 xdut.dec3
+ xdut.xlogic.data_status_a
tran 0.1n $&t_stop 0 0.5n
meas tran t_release when v(rst_n)=0.8 rise=1
meas tran t_cal when v(cal_done)=0.8 rise=1
let cal_cycles = (t_cal - t_release) * 13.56e6
echo "cal_cycles = $&cal_cycles"
wrdata data.txt v(data)
wrdata data_status.txt v(xdut.xlogic.data_status_a)
wrdata venv.txt v(xdut.venv)
wrdata strobes.txt v(xdut.lat1) v(xdut.lat2) v(xdut.lat3)
wrdata decisions.txt v(xdut.dec1) v(xdut.dec2) v(xdut.dec3)
wrdata vdiff.txt v(xdut.xcore.vdiff1)-v(xdut.xcore.vdum1) v(xdut.xcore.vdiff2)-v(xdut.xcore.vdum2) v(xdut.xcore.vdiff3)-v(xdut.xcore.vdum3)
.endc
.end
