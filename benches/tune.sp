ring_timebase reach: frequency at VCTRL 1.2 V and 0.3 V, and trimmed to 1 GHz

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2
.param vlevel=1.2

* the record's Vctrl, where the search starts
.csparam record_vctrl={vctrl}

* KLU factors the extracted block three times faster than the default solver
.option klu

* drive the supplies (VDDA feeds the ring and its bias, VDD the rest) and
* VCTRL, at the level that the control script sets for each transient
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vlevel}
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

* run the 0.3 V level and the search at a 10 ps step
set trim_step = 10e-12
.include trim.inc

* report the ends of the range
if high_ran
  let f_high_ghz = f_high
  print f_high_ghz
end
if high_ran eq 0
  echo "tune: no whole periods spanning 3 ns at VCTRL 1.2 V, so no f_high_ghz is given"
end
if low_ran
  let f_low_ghz = f_low
  print f_low_ghz
end
if low_reached * (low_ran eq 0)
  * k crossings in a window W mean a period longer than W / (k + 1)
  let f_low_ghz = 1e-9 * (low_edges + 1) / window
  echo "tune: fewer than three crossings or less than 3 ns of whole periods at VCTRL 0.3 V, so f_low_ghz is an upper bound"
  print f_low_ghz
end

* report the trim
if trimmed
  let f_trim_ghz = f_trim
  print f_trim_ghz
  print v_trim
end
if trimmed eq 0
  echo "tune: the search found no level near 1 GHz, so no f_trim_ghz is given"
end
.endc

.end
