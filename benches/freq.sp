ring_timebase frequency at the record's Vctrl

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2

* KLU factors the extracted block three times faster than the default solver,
* with the same frequency to seven digits
.option klu

* drive the supplies (VDDA feeds the ring and its bias, VDD the rest) and VCTRL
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

* The window opens 3 ns after GATE, where the extracted block's period has
* settled to within 0.1 %. It is 6 ns long, so that its whole periods span
* at least 3 ns down to 0.67 GHz, and a ring whose crossings span less is
* given no figure. The transient ends with the window.
let from = 3.2e-9
let to = 9.2e-9
let least = 3
let least_span = 3e-9

* Simulate at a 10 ps step. Near 1 GHz it reads within 0.1 % of 5 ps at the
* slowest and the fastest mismatch samples (doc/ci_time.md).
let reached = 0
tran 10p $&to 0 10p
let reached = time[length(time) - 1] ge to * 0.999

* find the rising crossings of R0 through VDD/2 inside the window
.include window.inc

* Report with separate conditions rather than if and else, because ngspice
* takes a condition it cannot evaluate as false and would take the else
* branch after an error.
let running = reached * (edges ge least) * (span ge least_span)
let too_short = reached * (edges ge least) * (span lt least_span)
let stalled = reached * (edges lt least)
if running
  let f_ghz = 1e-9 * (edges - 1) / (final - first)
  let span_ns = 1e9 * span
  echo "freq: $&edges rising crossings of R0 span $&span_ns ns"
  print f_ghz
end
if too_short
  let span_ns = 1e9 * span
  echo "freq: $&edges rising crossings of R0 cover only $&span_ns ns of whole periods, less than 3 ns, so no f_ghz is given"
end
if stalled
  let bound_ghz = 1e-9 * (edges + 1) / (to - from)
  let from_ns = 1e9 * from
  let to_ns = 1e9 * to
  echo "freq: no oscillation, $&edges rising crossings of R0 from $&from_ns to $&to_ns ns, so f is below $&bound_ghz GHz"
end
if reached eq 0
  echo "freq: the transient stopped early, so no f_ghz is given"
end
.endc

.end
