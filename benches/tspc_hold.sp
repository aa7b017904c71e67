tspc_toggle state hold with the clock parked

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/tspc_toggle.spice
.param vdd=1.2

* drive supplies, reset until 1 ns and one clock pulse at 100.01 us
vsupply VDD 0 {vdd}
vground VSS 0 0
vclock CLOCK_IN 0 pulse(0 {vdd} 100.01u 20p 20p 480p 1)
vreset RESET_B 0 pwl(0 0 1n 0 1.02n {vdd})

* place clock buffer, cell and loads
xbuffer1 CLOCK_B CLOCK_IN VDD VSS sg13g2_inv_1
xbuffer2 CK CLOCK_B VDD VSS sg13g2_inv_2
xdut CK RESET_B Q QB VDD VSS tspc_toggle
xqload Q_LOAD Q VDD VSS sg13g2_inv_1
xbit1 BIT1 BIT1_B QB BIT1_B VDD VDD VSS sg13g2_dfrbp_1

.control
set num_threads=1

* No edge is timed here, so a 20 ns step limit keeps 200 us of parked clock
* affordable. The pulse source corners still force small steps at the pulse.
echo "tspc_hold: 200 us transient, clock parked except one pulse at 100.01 us"
tran 1n 200.03u 0 20n
meas tran rail find v(vdd) at=1u

* measure the window after reset (S and QB high, Q low)
meas tran s_min_reset min v(xdut.s) from=2n to=100.002u
meas tran s_max_reset max v(xdut.s) from=2n to=100.002u
meas tran q_min_reset min v(q) from=2n to=100.002u
meas tran q_max_reset max v(q) from=2n to=100.002u
meas tran qb_min_reset min v(qb) from=2n to=100.002u
meas tran qb_max_reset max v(qb) from=2n to=100.002u

* measure the window after the pulse (S and QB low, Q high)
meas tran s_min_pulse min v(xdut.s) from=100.02u to=200.02u
meas tran s_max_pulse max v(xdut.s) from=100.02u to=200.02u
meas tran q_min_pulse min v(q) from=100.02u to=200.02u
meas tran q_max_pulse max v(q) from=100.02u to=200.02u
meas tran qb_min_pulse min v(qb) from=100.02u to=200.02u
meas tran qb_max_pulse max v(qb) from=100.02u to=200.02u

* sample the state before and after the pulse
meas tran q_before find v(q) at=100.002u
meas tran qb_before find v(qb) at=100.002u
meas tran s_before find v(xdut.s) at=100.002u
meas tran q_after find v(q) at=200.02u
meas tran qb_after find v(qb) at=200.02u
meas tran s_after find v(xdut.s) at=200.02u

* take the worst distance from the correct rail
let after_reset = max(max(rail - s_min_reset, s_max_reset - rail), max(q_max_reset, -q_min_reset))
let after_reset = max(after_reset, max(rail - qb_min_reset, qb_max_reset - rail))
let after_pulse = max(max(s_max_pulse, -s_min_pulse), max(rail - q_min_pulse, q_max_pulse - rail))
let after_pulse = max(after_pulse, max(qb_max_pulse, -qb_min_pulse))
let droop_v = max(after_reset, after_pulse)
print droop_v

* A cell stuck at reset would hold perfectly, so the pulse must have moved
* all three nodes to the opposite rail.
let toggled = 0
if q_before lt 0.1 * rail and qb_before gt 0.9 * rail and s_before gt 0.9 * rail
  if q_after gt 0.9 * rail and qb_after lt 0.1 * rail and s_after lt 0.1 * rail
    let toggled = 1
  end
end
if droop_v ge 0
  print toggled
end
.endc

.end
