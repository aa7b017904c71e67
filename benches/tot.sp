ring_timebase ToT code against gate width, and the stop phase

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/ring_timebase.spice
.include ../build/sizing/ring_timebase.spice
.param vdd=1.2
.param vlevel=1.2

* the record's Vctrl, where the trim search starts
.csparam record_vctrl={vctrl}

* Gates of one transient. Gate i rises at start_i and falls width_i later
* (both at the source, mid-ramp), and RESET_B is pulsed low for hold_reset
* from watch after each fall, which leaves gap - watch - hold_reset of park
* before the next gate. Bit 0 needs about 0.75 ns of reset at ss, 1.08 V,
* 80 C and kept a count of 1 after 0.5 ns, so the pulse is 2 ns long.
.param width1=40n
.param width2=1n
.param width3=1n
.param width4=1n
.param watch=4.7n
.param hold_reset=2n
.param gap=7.5n
.param start1=175p
.param start2={start1+width1+gap}
.param start3={start2+width2+gap}
.param start4={start3+width3+gap}
.csparam watch={watch}
.csparam gap={gap}

* KLU factors the extracted block three times faster than the default solver
.option klu

* drive the supplies (VDDA feeds the ring and its bias, VDD the rest) and
* VCTRL through 10 kOhm, at the level that the control script sets
vsupply VDD 0 {vdd}
vring VDDA 0 {vdd}
vground VSS 0 0
vcontrol VCTRL_IN 0 {vlevel}
rcontrol VCTRL_IN VCTRL 10k

* Hold reset from the operating point to 0.1 ns and between gates. The
* first gate rises at 0.2 ns, as in every bench of the block.
vreset RESET_IN 0 pwl(0 {vdd} 50p {vdd} 100p 0
+ {start1+width1+watch} 0 {start1+width1+watch+50p} {vdd} {start1+width1+watch+hold_reset} {vdd} {start1+width1+watch+hold_reset+50p} 0
+ {start2+width2+watch} 0 {start2+width2+watch+50p} {vdd} {start2+width2+watch+hold_reset} {vdd} {start2+width2+watch+hold_reset+50p} 0
+ {start3+width3+watch} 0 {start3+width3+watch+50p} {vdd} {start3+width3+watch+hold_reset} {vdd} {start3+width3+watch+hold_reset+50p} 0)
vgate GATE_IN 0 pwl(0 0
+ {start1-25p} 0 {start1+25p} {vdd} {start1+width1-25p} {vdd} {start1+width1+25p} 0
+ {start2-25p} 0 {start2+25p} {vdd} {start2+width2-25p} {vdd} {start2+width2+25p} 0
+ {start3-25p} 0 {start3+25p} {vdd} {start3+width3-25p} {vdd} {start3+width3+25p} 0
+ {start4-25p} 0 {start4+25p} {vdd} {start4+width4-25p} {vdd} {start4+width4+25p} 0)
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

* Make every vector that must outlive a transient before the first one, so
* that it stays in the constant plot (see trim.inc)
let long_to = 32.4e-9
let most_edges = 40
let edge_ps = vector(most_edges) * 0
let edge_count = 0

* Read each gate's code 3.5 ns after GATE falls and watch it to 4.5 ns. The
* block stops up to about one and a half periods after GATE falls, and the
* carry through the four flops takes up to about 0.8 ns more at ss.
let settle = 3.5e-9
let watch_to = 4.5e-9
let checks = 4
let check_rise = vector(checks) * 0
let check_fall = vector(checks) * 0
let gate_code = vector(checks) * 0
let gate_changed = vector(checks) * 0
let gates_seen = 0
let coarse = 8
let bisections = 10
let sweeps = coarse + 2 * bisections
let coarse_width = vector(coarse) * 0
let coarse_code = vector(coarse) * 0
let gate_index = 0
let width = 0
let pitch = 0
let target = 0
let low_width = 0
let high_width = 0
let bracketed_sweep = 0
let skew = 0
let first_width = 0
let run_to = 0
let high_k = 0
let low_k = 0
let rise_at = 0
let k_even = 4
let k_odd = 5
let index_even = 3
let index_odd = 4
let bisected_even = 0
let bisected_odd = 0
let change_even = 0
let change_odd = 0
let finished = 0
.include trim.inc

if trimmed eq 0
  echo "tot: the trim search found no level near 1 GHz, so no gate runs"
end

* One long gate from the operating point gives the time of every counted
* edge, the rising crossings of the buffered tap CK after GATE rises
if trimmed
  echo "tot: trimmed at VCTRL $&v_trim V"
  alterparam vlevel = $&v_trim
  alterparam width1 = 40n
  reset
  tran 5p $&long_to 0 5p
.include tot_read.inc
  let reached = time[length(time) - 1] ge long_to * 0.999

  * the long gate never falls, so take its rise from the GATE crossings
  let rise_at = vecmin(rising * crossing + (1 - rising) * 1)

  * list the rising crossings of CK after the GATE pin rises, earliest first
  let level = v(xdut.ck) - half
  let below = level[0,$&beforelast]
  let above = level[1,$&last]
  let slope = above - below + (above eq below)
  let crossing = early + (late - early) * (0 - below) / slope
  let up = (below lt 0) * (above ge 0) * (crossing gt rise_at)
  let times = up * crossing + (1 - up) * 1
  let edge_count = 0
  while edge_count lt most_edges
    let next_edge = vecmin(times)
    if next_edge gt long_to
      break
    end
    let edge_ps[edge_count] = 1e12 * (next_edge - rise_at)
    let times = times + (times le next_edge) * 1
    let edge_count = edge_count + 1
  end
  let rise_ps = 1e12 * rise_at
  let long_ps = 1e12 * long_to
  echo "tot: long gate rises at $&rise_ps ps and runs to $&long_ps ps, $&edge_count rising crossings of CK"
  let rank = 0
  while rank lt edge_count
    let shown = edge_ps[rank]
    let number = rank + 1
    echo "tot: edge $&number at $&shown ps"
    let rank = rank + 1
  end

  * Count each bit's toggles between the edges that clock it, the rising
  * edges of CK for bit 0 and the falling edges of the bit below for the
  * rest. A ripple counter's code is never whole while it runs, because a
  * carry through all five bits takes longer than a period, so the bits are
  * checked one at a time. Each window must hold exactly one toggle, none may
  * come before the first edge, and at most one after the last, exactly one
  * if that edge is more than 2 ns before the end.
  let bounds = vector(most_edges) * 0
  let bound_count = edge_count
  let rank = 0
  while rank lt edge_count
    let bounds[rank] = rise_at + 1e-12 * edge_ps[rank]
    let rank = rank + 1
  end
  let bit_index = 0
  foreach node q0 q1 q2 q3 q4
    let state = v($node) gt half
    let flips = abs(state[1,$&last] - state[0,$&beforelast])
    let windows = 1
    let wrong = 0
    if bound_count eq 0
      let inside = flips * (late gt rise_at)
      let wrong = (mean(inside) * length(inside)) gt 0
    end
    if bound_count gt 0
      let inside = flips * (late gt rise_at) * (late le bounds[0])
      let wrong = (mean(inside) * length(inside)) gt 0
      let window = 0
      while window lt bound_count - 1
        let inside = flips * (late gt bounds[window]) * (late le bounds[window + 1])
        let wrong = wrong + ((mean(inside) * length(inside)) ne 1)
        let window = window + 1
        let windows = windows + 1
      end
      let inside = flips * (late gt bounds[bound_count - 1])
      let toggles = mean(inside) * length(inside)
      let settled = bounds[bound_count - 1] lt long_to - 2e-9
      let wrong = wrong + (toggles gt 1) + settled * (toggles lt 1)
      let windows = windows + 1
    end
    echo "tot: long gate bit $&bit_index toggles wrongly in $&wrong of $&windows windows"

    * the falling crossings of this bit bound the next bit's windows
    let level = v($node) - half
    let below = level[0,$&beforelast]
    let above = level[1,$&last]
    let slope = above - below + (above eq below)
    let crossing = early + (late - early) * (0 - below) / slope
    let down = (below ge 0) * (above lt 0) * (crossing gt rise_at)
    let times = down * crossing + (1 - down) * 1
    let bound_count = 0
    while bound_count lt most_edges
      let next_time = vecmin(times)
      if next_time gt 0.5
        break
      end
      let bounds[bound_count] = next_time
      let times = times + (times le next_time) * 1
      let bound_count = bound_count + 1
    end
    let bit_index = bit_index + 1
  end
  let finished = reached * (edge_count gt k_odd + 1)
  if reached eq 0
    echo "tot: the long gate's transient stopped early"
  end
  if reached * (edge_count le k_odd + 1)
    echo "tot: too few counted edges for the stop-phase sweep"
  end
end

* Sweep the stop across the transitions to code 4 (odd to even) and to
* code 5 (even to odd): eight coarse phases half a period apart, from two
* periods before edge 4 to half a period after edge 5, then ten
* bisections of each code change, from half a period to below 0.5 ps. The
* block samples GATE just before each rising edge of CK and stops after the
* edge that follows a sample of GATE low, so a transition comes 1.3 to 1.5
* periods before its edge. Each gate is one transient from the operating
* point, as the long gate is, so its edges fall where the long gate's did.
if finished
  let pitch = 1e-12 * (edge_ps[index_odd] - edge_ps[index_even]) / 2
  let first_width = 1e-12 * edge_ps[index_even] - 4 * pitch
  let gate_index = 0
  while gate_index lt sweeps
    let running = 1

    * choose the width at the source
    if gate_index lt coarse
      let width = first_width + gate_index * pitch
    end
    if (gate_index eq coarse) + (gate_index eq coarse + bisections)
      let target = k_even + (gate_index gt coarse)
      let rank = coarse - 1
      let high_rank = -1
      while rank ge 0
        if coarse_code[rank] ge target
          let high_rank = rank
        end
        let rank = rank - 1
      end
      let bracketed_sweep = high_rank gt 0
      if bracketed_sweep
        let low_rank = high_rank - 1
        let high_width = coarse_width[high_rank]
        let low_width = coarse_width[low_rank]
        echo "tot: the change to code $&target lies between coarse gates $&low_rank and $&high_rank"
      end
      if bracketed_sweep eq 0
        echo "tot: the coarse gates do not bracket the change to code $&target"
      end
    end
    if gate_index ge coarse
      let running = bracketed_sweep
      let width = (low_width + high_width) / 2
    end

    * run one gate and read its code
    if running
      alterparam width1 = $&width
      reset
      let run_to = 175e-12 + width + watch
      tran 5p $&run_to 0 5p
.include tot_read.inc
      let reached = time[length(time) - 1] ge run_to * 0.999
      let code = gate_code[0]
      let changed = gate_changed[0]
      let pin_ps = 1e12 * (check_fall[0] - check_rise[0])
      let skew = check_fall[0] - check_rise[0] - width
      if (reached eq 0) + (gates_seen ne 1)
        echo "tot: sweep gate $&gate_index stopped early or showed $&gates_seen gates"
        let finished = 0
      end
      if gate_index lt coarse
        let coarse_width[gate_index] = width
        let coarse_code[gate_index] = code
        echo "tot: sweep gate $&gate_index coarse width $&pin_ps ps code $&code changed $&changed"
      end
      if gate_index ge coarse
        let above_target = code ge target
        let high_width = above_target * width + (1 - above_target) * high_width
        let low_width = above_target * low_width + (1 - above_target) * width
        echo "tot: sweep gate $&gate_index bisect to code $&target width $&pin_ps ps code $&code changed $&changed"
      end
      if gate_index eq coarse + bisections - 1
        let change_even = (low_width + high_width) / 2 + skew
        let bisected_even = 1
      end
      if gate_index eq sweeps - 1
        let change_odd = (low_width + high_width) / 2 + skew
        let bisected_odd = 1
      end
    end
    let gate_index = gate_index + 1
  end
  let finished = finished * bisected_even * bisected_odd
end

* Check the code directly either side of two predicted transitions, the
* last that a gate of at most 30 ns crosses and the first past 2 ns, 0.3 of
* a period early and late, each gate read and reset in one transient. The
* two long gates come first, so that the first starts from the operating
* point and the rest from a park of about 0.75 ns after a 2 ns reset.
if finished
  let latency_even = change_even - 1e-12 * edge_ps[index_even]
  let latency_odd = change_odd - 1e-12 * edge_ps[index_odd]
  let last_edge = edge_count - 1
  let lsb = 1e-12 * (edge_ps[last_edge] - edge_ps[0]) / last_edge
  let low_k = 0
  let high_k = 0
  let low_at = 0
  let high_at = 0
  let rank = 0
  while rank lt edge_count
    let number = rank + 1
    let even = (number - 2 * floor(number / 2)) eq 0
    let at = 1e-12 * edge_ps[rank] + even * latency_even + (1 - even) * latency_odd
    if at le 30e-9
      let high_k = number
      let high_at = at
    end
    if (at ge 2e-9) * (low_k eq 0)
      let low_k = number
      let low_at = at
    end
    let rank = rank + 1
  end
  let width_a = high_at - 0.3 * lsb - skew
  let width_b = high_at + 0.3 * lsb - skew
  let width_c = low_at - 0.3 * lsb - skew
  let width_d = low_at + 0.3 * lsb - skew
  alterparam width1 = $&width_a
  alterparam width2 = $&width_b
  alterparam width3 = $&width_c
  alterparam width4 = $&width_d
  reset
  let run_to = 175e-12 + width_a + width_b + width_c + width_d + 3 * gap + watch
  tran 5p $&run_to 0 5p
.include tot_read.inc
  let reached = time[length(time) - 1] ge run_to * 0.999
  echo "tot: checks either side of the transitions to codes $&high_k and $&low_k"
  let rank = 0
  while rank lt gates_seen
    let pin_ps = 1e12 * (check_fall[rank] - check_rise[rank])
    let code = gate_code[rank]
    let changed = gate_changed[rank]
    echo "tot: check gate $&rank width $&pin_ps ps code $&code changed $&changed"
    let rank = rank + 1
  end
  if reached * (gates_seen eq checks)
    echo "tot: done"
  end
  if (reached eq 0) + (gates_seen ne checks)
    echo "tot: the check transient stopped early or showed $&gates_seen gates"
  end
end
.endc

.end
