ring_timebase stored code over two parked windows of 100 us around one gate

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2

* the parked windows, the gate and its edges
.param park=100u
.param gate_width=5.5n
.param settle=4.5n
.csparam park={park}
.csparam gate_width={gate_width}
.csparam settle={settle}

* KLU factors the extracted block three times faster than the default solver
.option klu

* drive the supplies (VDDA feeds the ring and its bias, VDD the rest) and
* VCTRL through 10 kOhm, as every bench of the block does
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vctrl}
rcontrol VCTRL_IN VCTRL 10k

* Hold reset from the operating point to 0.1 ns, park the ring for 100 us,
* gate it for 5.5 ns and park it again. The gate leaves 4 at ss and 7 at
* ff, so some bits are stored high and some low.
vreset RESET_IN 0 pwl(0 {vdd} 50p {vdd} 100p 0)
vgate GATE_IN 0 pwl(0 0 {park} 0 {park+50p} {vdd} {park+gate_width} {vdd} {park+gate_width+50p} 0)
xreset RESET_B RESET_IN VDD VSS sg13g2_inv_1
xgate1 GATE_N GATE_IN VDD VSS sg13g2_inv_1
xgate2 GATE GATE_N VDD VSS sg13g2_inv_2

* ngspice keeps one step limit for a whole transient. This source's corners
* are breakpoints every 5 ps from 0.1 ns before GATE rises until the second
* window opens, and ngspice lands on every one, so no step of the gate, the
* ring's stop and the counter's ripple is longer than the project's 5 ps.
* A zero pulse width would put two breakpoints on one time, which stored a
* wrong code in a scratch run. Outside them the step limit is 20 ns, with
* the ring parked.
vfine FINE 0 pulse(0 1 {park-100p} 5p 5p 5p 15p {(gate_width+settle+100p)/15p})
rfine FINE 0 1meg

* place the block and its loads
xdut VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4 ring_timebase
xload0 LOAD0 Q0 VDD VSS sg13g2_inv_1
xload1 LOAD1 Q1 VDD VSS sg13g2_inv_1
xload2 LOAD2 Q2 VDD VSS sg13g2_inv_1
xload3 LOAD3 Q3 VDD VSS sg13g2_inv_1
xload4 LOAD4 Q4 VDD VSS sg13g2_inv_1

.control
set num_threads=1

* The first window runs from 2 ns, after reset, to GATE; the second from
* 4.5 ns after GATE falls, when the ring has stopped and the counter has
* rippled, for another 100 us.
let first_from = 2e-9
let first_to = park
let second_from = park + gate_width + settle
let second_to = second_from + park
let stop_at = second_to + 1e-9
echo "hold: transient to $&stop_at s, ring parked except for a gate at $&park s"
tran 1n $&stop_at 0 20n
let reached = time[length(time) - 1] ge stop_at * 0.999
if reached eq 0
  echo "hold: the transient stopped early, so no figure is given"
end

if reached
  * Windows as masks over the transient's points, and each node's logic
  * state at each point. A change is a pair of neighbouring points inside
  * one window whose states differ.
  let points = length(time)
  let last = points - 1
  let beforelast = points - 2
  let half = v(vdd) / 2
  let in_first = (time ge first_from) * (time le first_to)
  let in_second = (time ge second_from) * (time le second_to)
  let pair_first = in_first[0,$&beforelast] * in_first[1,$&last]
  let pair_second = in_second[0,$&beforelast] * in_second[1,$&last]
  let pair_both = pair_first + pair_second
  let opens_first = in_first[1,$&last] * (1 - in_first[0,$&beforelast])
  let opens_second = in_second[1,$&last] * (1 - in_second[0,$&beforelast])

  * count the code changes in both windows, and read the code in each
  let code_changes = 0
  let code_after_reset = 0
  let code_after_gate = 0
  let bit_droop_v = 0
  let weight = 1
  foreach node q0 q1 q2 q3 q4
    let state = v($node) gt half
    let flips = abs(state[1,$&last] - state[0,$&beforelast])
    let counted = pair_both * flips
    let code_changes = code_changes + floor(mean(counted) * length(counted) + 0.5)
    * the state at each window's first point is its rail for that window
    let high_first = floor(mean(opens_first * state[1,$&last]) * length(opens_first) + 0.5)
    let high_second = floor(mean(opens_second * state[1,$&last]) * length(opens_second) + 0.5)
    let code_after_reset = code_after_reset + weight * high_first
    let code_after_gate = code_after_gate + weight * high_second
    let off_first = high_first * (v(vdd) - v($node)) + (1 - high_first) * v($node)
    let off_second = high_second * (v(vdd) - v($node)) + (1 - high_second) * v($node)
    let worst_first = vecmax(in_first * off_first)
    let worst_second = vecmax(in_second * off_second)
    let off_worst = (worst_first gt worst_second) * worst_first + (worst_first le worst_second) * worst_second
    let bit_droop_v = (off_worst gt bit_droop_v) * off_worst + (off_worst le bit_droop_v) * bit_droop_v
    let weight = 2 * weight
  end

  * bit 0's stored node S, the input of its output inverter
  let state = v(xdut.xbit0.s) gt half
  let flips = abs(state[1,$&last] - state[0,$&beforelast])
  let counted = pair_both * flips
  let stored_changes = floor(mean(counted) * length(counted) + 0.5)
  let high_first = floor(mean(opens_first * state[1,$&last]) * length(opens_first) + 0.5)
  let high_second = floor(mean(opens_second * state[1,$&last]) * length(opens_second) + 0.5)
  let off_first = high_first * (v(vdd) - v(xdut.xbit0.s)) + (1 - high_first) * v(xdut.xbit0.s)
  let off_second = high_second * (v(vdd) - v(xdut.xbit0.s)) + (1 - high_second) * v(xdut.xbit0.s)
  let worst_first = vecmax(in_first * off_first)
  let worst_second = vecmax(in_second * off_second)
  let stored_droop_v = (worst_first gt worst_second) * worst_first + (worst_first le worst_second) * worst_second

  echo "hold: code $&code_after_reset after reset and $&code_after_gate after the gate"
  print code_changes code_after_reset code_after_gate stored_changes bit_droop_v stored_droop_v
end
.endc

.end
