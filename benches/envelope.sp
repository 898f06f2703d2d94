envelope path: env_det loaded by the core's four sc_diff, and switch settling at the ends of the venv range

.param fc = 13.56e6
.param tslot = {0.5/fc}
.param tbit = {2/fc}
.param bamp = {amp*(1-index)/(1+index)}
.param tpre = {3*tbit}
.param tstop = {9*tbit}

* supplies and bias
vvdd vdd 0 {vdd}
vvhv vdd_hv 0 {vdd_hv}
iib vdd_hv ibias 2u
vvr vref0 0 0.9
rvr vref0 vref 1k
xcvr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* carrier: three bits at amp, then alternating bits at bamp and amp
vdat dat 0 pulse(0 1 {tpre} 0.1n 0.1n {tbit-0.1n} {2*tbit})
bsp sp 0 v = max(0, (amp - (amp-bamp)*v(dat)) * sin(2*pi*fc*time))
bsn sn 0 v = max(0, -(amp - (amp-bamp)*v(dat)) * sin(2*pi*fc*time))
rsp sp vinp 1k
rsn sn vinn 1k

xenv vinp vinn ibias venv vdd_hv 0 env_det

* venv forced near the ends of its range, one step of 150 mV every slot
vlo lo0 0 pulse(0.3 0.45 {tslot} 1n 1n {tslot-1n} {2*tslot})
rlo lo0 venv_lo 1k
vhi hi0 0 pulse(1.4 1.25 {tslot} 1n 1n {tslot-1n} {2*tslot})
rhi hi0 venv_hi 1k

* switch phases: channel i samples in slot i-1 and differentiates in slot i+2
vpa1 pa1 0 pulse(0 {vdd} 0.5n 1n 1n {tslot-4n} {tbit})
vna1 na1 0 pulse({vdd} 0 0.5n 1n 1n {tslot-4n} {tbit})
vpc1 pc1 0 pulse(0 {vdd} 0.5n 1n 1n {tslot-5.5n} {tbit})
vnc1 nc1 0 pulse({vdd} 0 0.5n 1n 1n {tslot-5.5n} {tbit})
vpb1 pb1 0 pulse(0 {vdd} {3*tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vnb1 nb1 0 pulse({vdd} 0 {3*tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vpa2 pa2 0 pulse(0 {vdd} {tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vna2 na2 0 pulse({vdd} 0 {tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vpc2 pc2 0 pulse(0 {vdd} {tslot+0.5n} 1n 1n {tslot-5.5n} {tbit})
vnc2 nc2 0 pulse({vdd} 0 {tslot+0.5n} 1n 1n {tslot-5.5n} {tbit})
vpb2 pb2 0 pulse(0 {vdd} 0.5n 1n 1n {tslot-4n} {tbit})
vnb2 nb2 0 pulse({vdd} 0 0.5n 1n 1n {tslot-4n} {tbit})
vpa3 pa3 0 pulse(0 {vdd} {2*tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vna3 na3 0 pulse({vdd} 0 {2*tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vpc3 pc3 0 pulse(0 {vdd} {2*tslot+0.5n} 1n 1n {tslot-5.5n} {tbit})
vnc3 nc3 0 pulse({vdd} 0 {2*tslot+0.5n} 1n 1n {tslot-5.5n} {tbit})
vpb3 pb3 0 pulse(0 {vdd} {tslot+0.5n} 1n 1n {tslot-4n} {tbit})
vnb3 nb3 0 pulse({vdd} 0 {tslot+0.5n} 1n 1n {tslot-4n} {tbit})

* kit inverters make the gate drives
xia1 na1 0 0 vdd vdd sa1 sky130_fd_sc_hd__inv_2
xja1 pa1 0 0 vdd vdd sa1_b sky130_fd_sc_hd__inv_2
xib1 nb1 0 0 vdd vdd sb1 sky130_fd_sc_hd__inv_2
xjb1 pb1 0 0 vdd vdd sb1_b sky130_fd_sc_hd__inv_2
xic1 nc1 0 0 vdd vdd sc1 sky130_fd_sc_hd__inv_2
xjc1 pc1 0 0 vdd vdd sc1_b sky130_fd_sc_hd__inv_2
xia2 na2 0 0 vdd vdd sa2 sky130_fd_sc_hd__inv_2
xja2 pa2 0 0 vdd vdd sa2_b sky130_fd_sc_hd__inv_2
xib2 nb2 0 0 vdd vdd sb2 sky130_fd_sc_hd__inv_2
xjb2 pb2 0 0 vdd vdd sb2_b sky130_fd_sc_hd__inv_2
xic2 nc2 0 0 vdd vdd sc2 sky130_fd_sc_hd__inv_2
xjc2 pc2 0 0 vdd vdd sc2_b sky130_fd_sc_hd__inv_2
xia3 na3 0 0 vdd vdd sa3 sky130_fd_sc_hd__inv_2
xja3 pa3 0 0 vdd vdd sa3_b sky130_fd_sc_hd__inv_2
xib3 nb3 0 0 vdd vdd sb3 sky130_fd_sc_hd__inv_2
xjb3 pb3 0 0 vdd vdd sb3_b sky130_fd_sc_hd__inv_2
xic3 nc3 0 0 vdd vdd sc3 sky130_fd_sc_hd__inv_2
xjc3 pc3 0 0 vdd vdd sc3_b sky130_fd_sc_hd__inv_2

* the core's differentiators on venv, comparator inputs as 15 fF; the fourth balances the load
xd1 venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b vdiff1 vdum1 vdd 0 sc_diff
xd2 venv vref sa2 sa2_b sb2 sb2_b sc2 sc2_b vdiff2 vdum2 vdd 0 sc_diff
xd3 venv vref sa3 sa3_b sb3 sb3_b sc3 sc3_b vdiff3 vdum3 vdd 0 sc_diff
xd4 venv vref sb1 sb1_b sa3 sa3_b sb1 sb1_b vdiff4 vdum4 vdd 0 sc_diff
xk19 vdiff4 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk20 vdum4 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xlo1 venv_lo vref sa1 sa1_b sb1 sb1_b sc1 sc1_b dlo1 mlo1 vdd 0 sc_diff
xlo2 venv_lo vref sa2 sa2_b sb2 sb2_b sc2 sc2_b dlo2 mlo2 vdd 0 sc_diff
xlo3 venv_lo vref sa3 sa3_b sb3 sb3_b sc3 sc3_b dlo3 mlo3 vdd 0 sc_diff
xhi1 venv_hi vref sa1 sa1_b sb1 sb1_b sc1 sc1_b dhi1 mhi1 vdd 0 sc_diff
xhi2 venv_hi vref sa2 sa2_b sb2 sb2_b sc2 sc2_b dhi2 mhi2 vdd 0 sc_diff
xhi3 venv_hi vref sa3 sa3_b sb3 sb3_b sc3 sc3_b dhi3 mhi3 vdd 0 sc_diff
xk1 vdiff1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk2 vdum1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk3 vdiff2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk4 vdum2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk5 vdiff3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk6 vdum3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk7 dlo1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk8 mlo1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk9 dlo2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk10 mlo2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk11 dlo3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk12 mlo3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk13 dhi1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk14 mhi1 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk15 dhi2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk16 mhi2 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk17 dhi3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xk18 mhi3 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.tran 0.1n {tstop}

.control
set num_threads=1
save venv vref venv_lo venv_hi vdd_hv i(vvhv) xlo1.x xlo2.x xlo3.x xhi1.x xhi2.x xhi3.x dlo1 dlo2 dlo3 dhi1 dhi2 dhi3 vdiff1 vdiff2 vdiff3 vdum1 vdum2 vdum3
run

* settled envelope while receiving
let tslot = 0.5/13.56e6
let tbit = 4*tslot
let tpre = 3*tbit
let tend = 9*tbit
meas tran vout_min min v(venv) from=$&tpre to=$&tend
meas tran vout_max max v(venv) from=$&tpre to=$&tend
let t1 = tpre - tbit
meas tran rip_min min v(venv) from=$&t1 to=$&tpre
meas tran rip_max max v(venv) from=$&t1 to=$&tpre
let ripple_mv = 1000*(rip_max - rip_min)
let pwr = -v(vdd_hv)*i(vvhv)
meas tran env_power avg pwr from=$&tpre to=$&tend
let env_power_uw = env_power*1e6

* comparator input on the steady carrier
* taken 4 ns before the end of the differentiation slot, the phase at which S_c opened, so that the ripple cancels
let idle_err = 0
foreach ch 1 2 3
  let kd = $ch + 2
  if kd > 3
    let kd = kd - 4
  end
  let tb = 2*tbit + kd*tslot + tslot - 4e-9
  meas tran ed find v(vdiff$ch) at=$&tb
  meas tran em find v(vdum$ch) at=$&tb
  if abs(ed - em) > idle_err
    let idle_err = abs(ed - em)
  end
end
let vdiff_idle_mv = 1000*idle_err

* switch errors at the end of each slot, last two bits, both ends of the range
let sa_err = 0
let sb_err = 0
let sc_err = 0
let k = 7
while k < 9
  foreach ch 1 2 3
    let ks = $ch - 1
    let kd = ks + 3
    if kd > 3
      let kd = kd - 4
    end
    let ta = k*tbit + ks*tslot + tslot - 2.5e-9
    let tc = k*tbit + ks*tslot + tslot - 4e-9
    let tb = k*tbit + kd*tslot + tslot - 2.5e-9
    foreach grp lo hi
      meas tran xa find v(x$grp{$ch}.x) at=$&ta
      meas tran va find v(venv_$grp) at=$&ta
      meas tran dd find v(d$grp$ch) at=$&tc
      meas tran rc find v(vref) at=$&tc
      meas tran xb find v(x$grp{$ch}.x) at=$&tb
      meas tran vb find v(venv_$grp) at=$&tb
      if abs(xa - va) > sa_err
        let sa_err = abs(xa - va)
      end
      if abs(xb - vb) > sb_err
        let sb_err = abs(xb - vb)
      end
      if abs(dd - rc) > sc_err
        let sc_err = abs(dd - rc)
      end
    end
  end
  let k = k + 1
end
let sa_settle_mv = 1000*sa_err
let sb_settle_mv = 1000*sb_err
let sc_settle_mv = 1000*sc_err

print vout_min vout_max sa_settle_mv sb_settle_mv sc_settle_mv ripple_mv env_power_uw vdiff_idle_mv
.endc

.end
