ring_timebase frequency over temperature at the record's Vctrl

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2

* KLU factors the extracted block three times faster than the default solver
.option klu

* drive the supplies (VDDA feeds the ring and its bias, VDD the rest) and
* VCTRL through 10 kOhm, as every bench of the block does
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vctrl}
rcontrol VCTRL_IN VCTRL 10k

* hold reset from the operating point to 0.1 ns, then raise GATE at 0.2 ns
vreset RESET_IN 0 pwl(0 {vdd} 50p {vdd} 100p 0)
vgate GATE_IN 0 pwl(0 0 150p 0 200p {vdd})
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

* Seven temperatures, each one transient from its own operating point at
* that temperature. reset restores the deck's temperature, so each level
* sets its own after it. The window is the tune search's: it opens 12 ns
* after GATE, because the restart kicks VCTRL and VBP and a window from 3 ns
* read 0.67 % low at -20 C, and it is 5 ns long, with whole periods
* spanning at least 3 ns.
compose temps values -20 0 20 27 40 60 80
let levels = length(temps)
let reference = 3
let from = 12.2e-9
let to = 17.2e-9
let least = 3
let least_span = 3e-9

* Keep state across transients in the constant plot: vectors made before
* the first transient are read and written by every later plot
let level_f = vector(levels) * 0
let level_ran = vector(levels) * 0
let level_t = 0
let k = 0

while k lt levels
  let level_t = temps[k]
  reset
  option temp = $&level_t
  tran 5p $&to 0 5p
  let reached = time[length(time) - 1] ge to * 0.999

  * find the rising crossings of R0 through VDD/2 inside the window
.include window.inc
  let ran = reached * (edges ge least) * (span ge least_span)
  let f_level = ran * 1e-9 * abs(edges - 1) / (span + (1 - ran))
  let level_f[k] = f_level
  let level_ran[k] = ran
  let span_ns = 1e9 * span
  echo "tempco: $&level_t C, $&edges rising crossings of R0 spanning $&span_ns ns, f $&f_level GHz"
  if reached eq 0
    echo "tempco: the transient at $&level_t C stopped early, so it gives no frequency"
  end
  if reached * (ran eq 0)
    echo "tempco: fewer than three crossings or less than 3 ns of whole periods at $&level_t C, so it gives no frequency"
  end
  let k = k + 1
end

* Each level's frequency, then the spread over the levels that ran. One
* level that gives no frequency leaves no spread.
let f_m20_ghz = level_f[0]
let f_0_ghz = level_f[1]
let f_20_ghz = level_f[2]
let f_27_ghz = level_f[3]
let f_40_ghz = level_f[4]
let f_60_ghz = level_f[5]
let f_80_ghz = level_f[6]
if level_ran[0]
  print f_m20_ghz
end
if level_ran[1]
  print f_0_ghz
end
if level_ran[2]
  print f_20_ghz
end
if level_ran[3]
  print f_27_ghz
end
if level_ran[4]
  print f_40_ghz
end
if level_ran[5]
  print f_60_ghz
end
if level_ran[6]
  print f_80_ghz
end
let all_ran = vecmin(level_ran)
if all_ran
  let spread_pct = 100 * (vecmax(level_f) - vecmin(level_f)) / level_f[reference]
  print spread_pct
end
if all_ran eq 0
  echo "tempco: a temperature gave no frequency, so no spread_pct is given"
end
.endc

.end
