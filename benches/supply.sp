ring_timebase frequency over the supply at the record's Vctrl

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2
.param scale=1

* KLU factors the extracted block three times faster than the default solver
.option klu

* Drive both supplies (VDDA feeds the ring and its bias, VDD the rest) at
* the level that the control script sets, scale times the corner's VDD,
* and VCTRL through 10 kOhm, as every bench of the block does. The
* bench's drivers and loads move with the block's supply.
vsupply VDD 0 {vdd*scale}
vring VDDA 0 {vdd*scale}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vctrl}
rcontrol VCTRL_IN VCTRL 10k

* hold reset from the operating point to 0.1 ns, then raise GATE at 0.2 ns
vreset RESET_IN 0 pwl(0 {vdd*scale} 50p {vdd*scale} 100p 0)
vgate GATE_IN 0 pwl(0 0 150p 0 200p {vdd*scale})
xreset RESET_B RESET_IN VDD VSS sg13g2_inv_1
xgate1 GATE_N GATE_IN VDD VSS sg13g2_inv_1
xgate2 GATE GATE_N VDD VSS sg13g2_inv_2

* place the block and its loads
xdut VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4 ring_timebase
xload0 LOAD0 Q0 VDD VSS sg13g2_inv_1
xload1 LOAD1 Q1 VDD VSS sg13g2_inv_1
xload2 LOAD2 Q2 VDD VSS sg13g2_inv_1
xload3 LOAD3 Q3 VDD VSS sg13g2_inv_1
xload4 LOAD4 Q4 VDD VSS sg13g2_inv_1

.control
set num_threads=1

* Five supplies 60 mV apart at tt's 1.2 V, 0.9 to 1.1 times the corner's
* VDD, each one transient from its own operating point. The window is the
* tune search's: it opens 12 ns after GATE, because the restart kicks VCTRL
* and VBP and a window from 3 ns read 0.22 % low at 1.08 V, and it is 5 ns
* long, with whole periods spanning at least 3 ns. The change is taken
* against the corner's own VDD, level 2.
compose scales values 0.9 0.95 1 1.05 1.1
let levels = length(scales)
let reference = 2
let from = 12.2e-9
let to = 17.2e-9
let least = 3
let least_span = 3e-9

* Keep state across transients in the constant plot: vectors made before
* the first transient are read and written by every later plot
let level_f = vector(levels) * 0
let level_ran = vector(levels) * 0
let level_s = 0
let level_vdd = 0
let k = 0

while k lt levels
  let level_s = scales[k]
  alterparam scale = $&level_s
  reset
  tran 5p $&to 0 5p
  let reached = time[length(time) - 1] ge to * 0.999
  let level_vdd = v(vdd)[0]

  * find the rising crossings of R0 through VDD/2 inside the window
.include window.inc
  let ran = reached * (edges ge least) * (span ge least_span)
  let f_level = ran * 1e-9 * abs(edges - 1) / (span + (1 - ran))
  let level_f[k] = f_level
  let level_ran[k] = ran
  let span_ns = 1e9 * span
  echo "supply: VDD $&level_vdd V, $&edges rising crossings of R0 spanning $&span_ns ns, f $&f_level GHz"
  if reached eq 0
    echo "supply: the transient at VDD $&level_vdd V stopped early, so it gives no frequency"
  end
  if reached * (ran eq 0)
    echo "supply: fewer than three crossings or less than 3 ns of whole periods at VDD $&level_vdd V, so it gives no frequency"
  end
  let k = k + 1
end

* Each level's frequency, then the change over the levels that ran, and the
* end-to-end change (f at 1.1 VDD - f at 0.9 VDD) / f at VDD, whose sign
* shows the slope. One level that gives no frequency leaves no change.
let f_090_ghz = level_f[0]
let f_095_ghz = level_f[1]
let f_100_ghz = level_f[2]
let f_105_ghz = level_f[3]
let f_110_ghz = level_f[4]
if level_ran[0]
  print f_090_ghz
end
if level_ran[1]
  print f_095_ghz
end
if level_ran[2]
  print f_100_ghz
end
if level_ran[3]
  print f_105_ghz
end
if level_ran[4]
  print f_110_ghz
end
let all_ran = vecmin(level_ran)
if all_ran
  let change_pct = 100 * (vecmax(level_f) - vecmin(level_f)) / level_f[reference]
  let end_to_end_pct = 100 * (level_f[4] - level_f[0]) / level_f[reference]
  print change_pct end_to_end_pct
end
if all_ran eq 0
  echo "supply: a supply gave no frequency, so no change_pct is given"
end
.endc

.end
