phase_gen bench: switch edges on venv, differentiation interval and strobe delay, with the core as load

.include $ROOT/spice/core.spice

.param fc = 13.56e6
.param tclk = {1/fc}

vdd vdd 0 {vdd}
vss vss 0 0
vrefs vref_s 0 0.9
rref vref_s vref 1k
venvs venv_s 0 0.8
renv venv_s venv 23k

vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
xbrst rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
vhold hold 0 0
vtrim trim 0 0
vhalf half 0 0

xpg clk rst_n hold hold hold sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b slot_clk slot0
+ rst_sync_n vdd vss phase_gen
xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2 sa3
+ sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core

* logic inputs as in the top
xbi_slot_clk slot_clk vss vss vdd vdd slot_clk_load sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd slot0_load sky130_fd_sc_hd__buf_1
xbi_rst rst_sync_n vss vss vdd vdd rst_sync_load sky130_fd_sc_hd__buf_1
xbi_dec1 dec1 vss vss vdd vdd dec1_load sky130_fd_sc_hd__buf_1
xbi_dec2 dec2 vss vss vdd vdd dec2_load sky130_fd_sc_hd__buf_1
xbi_dec3 dec3 vss vss vdd vdd dec3_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option klu
* edges are read to a few ps; at the default trtol of 7 their timing moved by up to 0.4 ns from one cycle to the next
option trtol=1
save vdd sa1 sa2 sa3 sa4 sb1 sb2 sb3 sb4 lat1 lat2 lat3 clk slot_clk
tran 0.1n 0.6u 0 0.5n

* one whole period of four slots, after the counter has left reset
let period = 2 / 13.56e6
let start = 0.4u
meas tran supply find v(vdd) at=0.35u
let middle = supply / 2

* each switch opens (falls) and closes (rises) once a period; order sa1..sa4 then sb1..sb4
let opening = vector(8)
let closing = vector(8)
let k = 0
foreach switch sa1 sa2 sa3 sa4 sb1 sb2 sb3 sb4
  let when_open = 0
  let when_close = 0
  meas tran when_open when v($switch)=$&middle fall=1 from=$&start
  meas tran when_close when v($switch)=$&middle rise=1 from=$&start
  if when_open = 0
    echo phase_gen_nomeasure $switch opening
  end
  if when_close = 0
    echo phase_gen_nomeasure $switch closing
  end
  let opening[k] = when_open
  let closing[k] = when_close
  let k = k + 1
end

* least spacing between any opening and every edge of the other switches, folded into one period
let spacing = period
let i = 0
while i < 8
  let j = 0
  while j < 8
    if i <> j
      let gap = abs(opening[j] - opening[i])
      let gap = gap - period * floor(gap / period)
      let gap = min(gap, period - gap)
      let spacing = min(spacing, gap)
      let gap = abs(closing[j] - opening[i])
      let gap = gap - period * floor(gap / period)
      let gap = min(gap, period - gap)
      let spacing = min(spacing, gap)
    end
    let j = j + 1
  end
  let i = i + 1
end
let venv_spacing_ns = spacing * 1e9
echo "venv_spacing_ns = $&venv_spacing_ns"

* sa to sb opening of each differentiator against three slots
let interval_error = 0
let i = 0
while i < 4
  let interval = opening[i + 4] - opening[i]
  let interval = interval - period * floor(interval / period)
  let interval_error = max(interval_error, abs(interval - 0.75 * period))
  let i = i + 1
end
let interval_error_ps = interval_error * 1e12
echo "interval_error_ps = $&interval_error_ps"

* strobe after sb opens, channels 1 to 3
let strobe_min = period
let strobe_max = 0
let i = 0
foreach strobe lat1 lat2 lat3
  let when_strobe = 0
  let from = opening[i + 4]
  meas tran when_strobe when v($strobe)=$&middle rise=1 from=$&from
  if when_strobe = 0
    echo phase_gen_nomeasure $strobe
  end
  let delay = when_strobe - opening[i + 4]
  let strobe_min = min(strobe_min, delay)
  let strobe_max = max(strobe_max, delay)
  let i = i + 1
end
let strobe_min_ns = strobe_min * 1e9
let strobe_max_ns = strobe_max * 1e9
echo "strobe_min_ns = $&strobe_min_ns"
echo "strobe_max_ns = $&strobe_max_ns"

* slot clock after each clk edge, rising and falling
let slot_clk_min = period
let slot_clk_max = 0
foreach direction rise fall
  let when_clk = 0
  let when_slot = 0
  meas tran when_clk when v(clk)=$&middle $direction=1 from=$&start
  meas tran when_slot when v(slot_clk)=$&middle rise=1 from=$&when_clk
  if when_slot = 0
    echo phase_gen_nomeasure slot_clk
  end
  let delay = when_slot - when_clk
  let slot_clk_min = min(slot_clk_min, delay)
  let slot_clk_max = max(slot_clk_max, delay)
end
let slot_clk_min_ns = slot_clk_min * 1e9
let slot_clk_max_ns = slot_clk_max * 1e9
echo "slot_clk_min_ns = $&slot_clk_min_ns"
echo "slot_clk_max_ns = $&slot_clk_max_ns"
print opening closing
.endc
.end
