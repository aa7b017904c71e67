ring_timebase settling of the period after GATE, at three VCTRL levels

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.param vdd=1.2
.param vctrl=1.2

* KLU factors the extracted block three times faster than the default solver
.option klu

* drive the supplies and VCTRL, reset, then raise GATE at 0.2 ns
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vctrl}
rcontrol VCTRL_IN VCTRL 10k
vreset RESET_IN 0 pwl(0 {vdd} 50p {vdd} 100p 0)
vgate GATE_IN 0 pwl(0 0 150p 0 200p {vdd})
xreset RESET_B RESET_IN VDD VSS sg13g2_inv_1
xgate1 GATE_N GATE_IN VDD VSS sg13g2_inv_1
xgate2 GATE GATE_N VDD VSS sg13g2_inv_2
xdut VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4 ring_timebase
xload0 LOAD0 Q0 VDD VSS sg13g2_inv_1
xload1 LOAD1 Q1 VDD VSS sg13g2_inv_1
xload2 LOAD2 Q2 VDD VSS sg13g2_inv_1
xload3 LOAD3 Q3 VDD VSS sg13g2_inv_1
xload4 LOAD4 Q4 VDD VSS sg13g2_inv_1
.control
set num_threads=1

* For VCTRL 1.2 V, 0.3 V and 0.75 V, each from its own operating point, run
* 40 ns and compare the frequency in 5 ns windows opening 6 to 14 ns after
* GATE with the settled one, from the crossings between 25 and 40 ns.
* Vectors made after a transient live in its plot, so each window is
* measured right after the run that it reads.
foreach level 1.2 0.3 0.75
  alterparam vctrl = $level
  reset
  tran 5p 40n 0 5p

  * find the rising crossings of R0 through VDD/2
  let level_r0 = v(xdut.r0) - v(vdd) / 2
  let points = length(level_r0)
  let last = points - 1
  let beforelast = points - 2
  let below = level_r0[0,$&beforelast]
  let above = level_r0[1,$&last]
  let early = time[0,$&beforelast]
  let late = time[1,$&last]
  let slope = above - below + (above eq below)
  let crossing = early + (late - early) * (0 - below) / slope
  let rising = (below lt 0) * (above ge 0)

  * take the settled frequency from 25 to 40 ns
  let up = rising * (crossing ge 25e-9)
  let edges = floor(mean(up) * length(up) + 0.5)
  if edges lt 4
    echo "settle: VCTRL $level V, $&edges rising crossings from 25 to 40 ns, too few to settle on"
  else
    let first = vecmin(up * crossing + (1 - up) * 1)
    let final = vecmax(up * crossing - (1 - up) * 1)
    let settled = (edges - 1) / (final - first)
    let settled_ghz = settled * 1e-9
    echo "settle: VCTRL $level V, settled at $&settled_ghz GHz"

    * compare each 5 ns window with it
    foreach opens 6.2 8.2 10.2 12.2 14.2
      let from = $opens * 1e-9
      let up = rising * (crossing ge from) * (crossing le from + 5e-9)
      let edges = floor(mean(up) * length(up) + 0.5)
      let first = vecmin(up * crossing + (1 - up) * 1)
      let final = vecmax(up * crossing - (1 - up) * 1)
      let error_pct = 100 * ((edges - 1) / (final - first) / settled - 1)
      echo "settle: VCTRL $level V, window from $opens ns, $&edges crossings, $&error_pct % from settled"
    end
  end
end
.endc
.end
