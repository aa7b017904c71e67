ring_timebase supply current at 1 GHz, ring and bias apart from the rest

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2
.param vlevel=1.2

* the record's Vctrl, where the trim search starts
.csparam record_vctrl={vctrl}

* KLU factors the extracted block three times faster than the default solver
.option klu

* Feed the ring and its bias from VDDA and the gate driver, tap buffer and
* counter from VDD. The bench's own drivers and loads have a supply of
* their own, VBENCH, so that neither block current holds theirs.
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vbench VBENCH 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vlevel}
rcontrol VCTRL_IN VCTRL 10k

* hold reset from the operating point to 0.1 ns, then raise GATE at 0.2 ns
vreset RESET_IN 0 pwl(0 {vdd} 50p {vdd} 100p 0)
vgate GATE_IN 0 pwl(0 0 150p 0 200p {vdd})
xreset RESET_B RESET_IN VBENCH VSS sg13g2_inv_1
xgate1 GATE_N GATE_IN VBENCH VSS sg13g2_inv_1
xgate2 GATE GATE_N VBENCH VSS sg13g2_inv_2

* place the block and its loads
xdut VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4 ring_timebase
xload0 LOAD0 Q0 VBENCH VSS sg13g2_inv_1
xload1 LOAD1 Q1 VBENCH VSS sg13g2_inv_1
xload2 LOAD2 Q2 VBENCH VSS sg13g2_inv_1
xload3 LOAD3 Q3 VBENCH VSS sg13g2_inv_1
xload4 LOAD4 Q4 VBENCH VSS sg13g2_inv_1

.control
set num_threads=1

* make the vectors of the current run before the first transient, so that
* they stay in the constant plot that every later plot reads
let periods = 32
let run_to = 0
let run_from = 0
let run_reached = 0
let run_edges = 0
let counted = 0

* run the trim's 0.3 V level and search at a 10 ps step
set trim_step = 10e-12
.include trim.inc

* Run the trimmed level long enough for 32 whole periods after the search's
* settling time, so the counter goes once round all its 32 codes and every
* bit toggles a whole number of times
let run_to = gate_at + search_settle + (periods + 3) * 1.05e-9
if trimmed
  alterparam vlevel = $&v_trim
  reset
  tran 5p $&run_to 0 5p
  let run_reached = time[length(time) - 1] ge run_to * 0.999

  * find the rising crossings of R0 through VDD/2 after the settling time
  let run_from = gate_at + search_settle
  let from = run_from
  let to = run_to
.include window.inc
  let run_edges = edges
  let counted = run_reached * (run_edges ge periods + 1)
  if counted eq 0
    echo "power: $&run_edges rising crossings of R0 after the settling time, fewer than 33, so no current is given"
  end
end
if trimmed eq 0
  echo "power: the trim search found no level near 1 GHz, so no current is given"
end

* average each supply over the first 32 whole periods
if counted
  * Take the first and the 33rd of the crossings counted above, by pushing
  * each earliest crossing out of the way in turn. A measure with td would
  * skip a crossing in the first time step after run_from that the count
  * holds, and then pick the wrong pair or none.
  let times = up * crossing + (1 - up) * 1
  let t_start = vecmin(times)
  let t_stop = t_start
  let rank = 1
  while rank le periods
    let times = times + (times le t_stop) * 1
    let t_stop = vecmin(times)
    let rank = rank + 1
  end
  meas tran ring_charge integ i(vring) from=$&t_start to=$&t_stop
  meas tran rest_charge integ i(vsupply) from=$&t_start to=$&t_stop
  let run_span = t_stop - t_start
  let f_ghz = 1e-9 * periods / run_span
  let ring_bias_ua = -1e6 * ring_charge / run_span
  let rest_ua = -1e6 * rest_charge / run_span
  let idd_ua = ring_bias_ua + rest_ua

  * take each supply's current at the operating point, with the ring parked,
  * where VDDA carries the bias branch alone and VDD little but leakage
  let parked_ring_bias_ua = -1e6 * i(vring)[0]
  let parked_rest_ua = -1e6 * i(vsupply)[0]
  echo "power: trimmed at VCTRL $&v_trim V, 32 periods from $&t_start s to $&t_stop s"
  print t_start
  print t_stop
  print f_ghz
  print ring_bias_ua
  print rest_ua
  print idd_ua
  print parked_ring_bias_ua
  print parked_rest_ua
end
.endc

.end
