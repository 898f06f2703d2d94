envelope bench: env_det loaded by the core, and switch settling at the ends of the venv range

.include $ROOT/spice/core.spice

.param fc = 13.56e6
.param tclk = {1/fc}
.param tslot = {0.5/fc}
.param tbit = {2/fc}
.param bamp = {amp*(1-index)/(1+index)}
.param tpre = {13*tslot}
.param tjump = {14*tslot}
.param tstop = {24*tslot}
.param trel = 5n
.param tforce = 17n

* supplies and bias
vvdd vdd 0 {vdd}
vvhv vdd_hv 0 {vdd_hv}
vss vss 0 0
iib vdd_hv ibias 2u

* carrier at amp until tpre, then alternating bits at bamp and amp
vdat dat 0 pulse(0 1 {tpre} 0.1n 0.1n {tbit-0.1n} {2*tbit})
bsp sp 0 v = max(0, (amp - (amp-bamp)*v(dat)) * sin(2*pi*fc*time))
bsn sn 0 v = max(0, -(amp - (amp-bamp)*v(dat)) * sin(2*pi*fc*time))
rsp sp vinp 1k
rsn sn vinn 1k

* clock, reset and logic inputs, shared by both phase generators through their own kit buffers
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
vhold hold 0 0
vtrim trim 0 0
vhalf half 0 0

* envelope path as in the top
xenv vinp vinn ibias venv vdd_hv vss env_det
vvr vref_s 0 0.9
rvr vref_s vref 1k
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbrst rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
xpg clk rst_n hold hold hold sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b slot_clk slot0
+ rst_sync_n vdd vss phase_gen
xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2 sa3
+ sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core
xbi_slot_clk slot_clk vss vss vdd vdd slot_clk_load sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd slot0_load sky130_fd_sc_hd__buf_1
xbi_rst rst_sync_n vss vss vdd vdd rst_sync_load sky130_fd_sc_hd__buf_1
xbi_dec1 dec1 vss vss vdd vdd dec1_load sky130_fd_sc_hd__buf_1
xbi_dec2 dec2 vss vss vdd vdd dec2_load sky130_fd_sc_hd__buf_1
xbi_dec3 dec3 vss vss vdd vdd dec3_load sky130_fd_sc_hd__buf_1
cw_slot_clk slot_clk vss 15f
cw_slot0 slot0 vss 15f
cw_rst_sync_n rst_sync_n vss 15f
cw_venv venv vss 15f

* venv forced through 1 kohm: 0.3 and 0.45 V in alternate slots, 1.4 and 1.25 V after tjump
* the steps come 17 ns after each clk edge, once every switch of the slot has closed, because the gap between
* the last opening and the first closing is too short at ss_cold and ff_hot for one fixed time to fit in it
vstep step 0 pulse(0 1 {tslot + tforce} 1n 1n {tslot - 1n} {2*tslot})
vrange range 0 pwl(0 0 {tjump + tforce} 0 {tjump + tforce + 1n} 1)
bforce force_s 0 v = 0.3 + 1.1*v(range) + 0.15*v(step)*(1 - 2*v(range))
rforce force_s venv_f 1k

* a second phase generator and core on the forced venv, so that each generator drives one core
vvr_f vref_f_s 0 0.9
rvr_f vref_f_s vref_f 1k
xbclk_f clk_s vss vss vdd vdd clk_f sky130_fd_sc_hd__buf_2
xbrst_f rst_s vss vss vdd vdd rst_n_f sky130_fd_sc_hd__buf_1
xpg_f clk_f rst_n_f hold hold hold fa1 fa1_b fb1 fb1_b fc1 fc1_b flat1 frst1 fa2 fa2_b fb2 fb2_b fc2
+ fc2_b flat2 frst2 fa3 fa3_b fb3 fb3_b fc3 fc3_b flat3 frst3 fa4 fa4_b fb4 fb4_b fc4 fc4_b slot_clk_f slot0_f
+ rst_sync_n_f vdd vss phase_gen
xforce venv_f vref_f fa1 fa1_b fb1 fb1_b fc1 fc1_b flat1 frst1 fa2 fa2_b fb2 fb2_b fc2 fc2_b flat2 frst2 fa3
+ fa3_b fb3 fb3_b fc3 fc3_b flat3 frst3 fa4 fa4_b fb4 fb4_b fc4 fc4_b trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ half dec1_f dec2_f dec3_f vdd vss jiaskdiff_core
xbf_slot_clk slot_clk_f vss vss vdd vdd slot_clk_f_load sky130_fd_sc_hd__buf_1
xbf_slot0 slot0_f vss vss vdd vdd slot0_f_load sky130_fd_sc_hd__buf_1
xbf_rst rst_sync_n_f vss vss vdd vdd rst_sync_f_load sky130_fd_sc_hd__buf_1
xbf_dec1 dec1_f vss vss vdd vdd dec1_f_load sky130_fd_sc_hd__buf_1
xbf_dec2 dec2_f vss vss vdd vdd dec2_f_load sky130_fd_sc_hd__buf_1
xbf_dec3 dec3_f vss vss vdd vdd dec3_f_load sky130_fd_sc_hd__buf_1
cw_slot_clk_f slot_clk_f vss 15f
cw_slot0_f slot0_f vss 15f
cw_rst_sync_n_f rst_sync_n_f vss 15f
cw_venv_f venv_f vss 15f

.tran 1n {tstop}

.control
set num_threads=1
option klu
* the core is extracted, so its inner plate nets carry flattened names (xdiff1_x)
save vdd venv vdd_hv i(vvhv) venv_f vref_f fa1 fa2 fa3 fa4 fa1_b fa2_b fa3_b fa4_b fb1 fb2 fb3 fb4 fb1_b fb2_b fb3_b fb4_b
+ fc1 fc2 fc3 fc4 fc1_b fc2_b fc3_b fc4_b
+ xforce.xdiff1_x xforce.xdiff2_x xforce.xdiff3_x xforce.xdiff4_x
+ xforce.vdiff1 xforce.vdiff2 xforce.vdiff3 xforce.vdiff4 xforce.vdum1 xforce.vdum2 xforce.vdum3 xforce.vdum4
run

let tslot = 0.5/13.56e6
let tbit = 4*tslot
let tpre = 13*tslot
let tend = 24*tslot
meas tran supply find v(vdd) at=10n
let high = 0.9*supply
let low = 0.1*supply

* envelope while receiving
meas tran vout_min min v(venv) from=$&tpre to=$&tend
meas tran vout_max max v(venv) from=$&tpre to=$&tend
let t1 = tpre - tbit
meas tran rip_min min v(venv) from=$&t1 to=$&tpre
meas tran rip_max max v(venv) from=$&t1 to=$&tpre
let ripple_mv = 1000*(rip_max - rip_min)
let pwr = -v(vdd_hv)*i(vvhv)
meas tran env_power avg pwr from=$&tpre to=$&tend
let env_power_uw = env_power*1e6

* switch errors 0.5 ns before each switch opens, one period at each end of the range
* the phases run from slot 6 on, so the windows from slots 10.5 and 19.5 see each switch's second closure
* after reset and after the jump. S_c opens first and fixes the sample, so S_a is read before S_c opens.
let sa_err = 0
let sb_err = 0
let sc_err = 0
foreach window 10.5 19.5
  let from = $window*tslot
  foreach ch 1 2 3 4
    let which = 0
    let t_c = -1
    foreach s c a b
      let t_n = -1
      let t_p = -1
      meas tran t_n when v(f$s$ch)=$&high fall=1 from=$&from
      meas tran t_p when v(f$s{$ch}_b)=$&low rise=1 from=$&from
      if t_n < 0
        echo "envelope: f$s$ch does not open after $&from"
      end
      if t_p < 0
        echo "envelope: f$s{$ch}_b does not open after $&from"
      end
      let t_open = min(t_n, t_p)
      if t_open > from + tbit
        echo "envelope: f$s$ch opens late, at $&t_open"
      end
      if which = 0
        let t_c = t_open
      end
      if which = 1
        let t_open = min(t_open, t_c)
      end
      let t_at = t_open - 0.5e-9
      let vx = -1
      let vy = -1
      let vz = -1
      if which = 0
        meas tran vx find v(xforce.vdiff$ch) at=$&t_at
        meas tran vy find v(xforce.vdum$ch) at=$&t_at
        meas tran vz find v(vref_f) at=$&t_at
        let sc_err = max(sc_err, max(abs(vx - vz), abs(vy - vz)))
      else
        meas tran vx find v(xforce.xdiff{$ch}_x) at=$&t_at
        meas tran vz find v(venv_f) at=$&t_at
        if which = 1
          let sa_err = max(sa_err, abs(vx - vz))
        else
          let sb_err = max(sb_err, abs(vx - vz))
        end
      end
      let which = which + 1
    end
  end
end
let sa_settle_mv = 1000*sa_err
let sb_settle_mv = 1000*sb_err
let sc_settle_mv = 1000*sc_err

print vout_min vout_max sa_settle_mv sb_settle_mv sc_settle_mv ripple_mv env_power_uw
.endc

.end
