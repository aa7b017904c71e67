* Reach levels and trim search of ring_timebase

* Each level is one transient from its own operating point, with the ring
* parked at the level's VCTRL (the deck's parameter vlevel) until GATE
* rises at 0.2 ns. Rising crossings of R0 through VDD/2 are counted in a
* 5 ns window, 6 ns after GATE at 1.2 V, 3 ns after it at 0.3 V, where the
* ring is stalled and gives only a bound, and 12 ns after it in the search.
* The restart kicks VCTRL and VBP, which settle slowly through the 10 kOhm
* drive and the decoupling capacitors. 12 ns is where the slowest point, ss
* at 1.08 V and -20 C near 1 GHz, has settled to within 0.1 %, and at 1.2 V
* every point has settled to within 0.1 % after 6 ns (doc/reach.md). Whole
* periods spanning 3 ns give a frequency, and 5 ns holds that much down to
* 0.8 GHz.
let gate_at = 0.2e-9
let high_settle = 6e-9
let low_settle = 3e-9
let search_settle = 12e-9
let window = 5e-9
let least = 3
let least_span = 3e-9
let v_high = 1.2
let v_low = 0.3

* The level at 1.2 V keeps a 5 ps step, because the ring runs at up to
* 3.1 GHz there at ff, and a 10 ps step reads it 0.24 % slow. The level at
* 0.3 V and the search take the deck's trim_step, or 5 ps where the deck
* sets none. tot.sp sets none: at ss a 10 ps search lands about 0.1 mV
* higher, and its check transient then stops on a time step too small
* (doc/ci_time.md).
let high_step = 5e-12
let level_step = 5e-12
if $?trim_step
  let level_step = $trim_step
end

* The search ends after five search transients, or sooner at the first
* level within 0.2 % of 1 GHz, and the level nearest 1 GHz is kept
let target = 1
let tolerance = 0.002
let searches = 5

* Keep state across transients: vectors made before the first transient
* stay in the constant plot, which every later plot reads and writes. The
* deck reads high_ran and f_high (1.2 V), low_ran, low_reached, low_edges
* and f_low (0.3 V), and trimmed, f_trim and v_trim. No vector may share a
* name with a node, since each transient makes a vector of every node
* voltage (a vector "gate" would be v(gate)).
let levels = 2 + searches
let level_v = vector(levels) * 0
let level_f = vector(levels) * 0
let level_ran = vector(levels) * 0
let k = 0
let v = v_high
let from = 0
let to = 0
let max_step = high_step
let f_est = 0
let ran = 0
let high_ran = 0
let f_high = 0
let low_ran = 0
let low_reached = 0
let low_edges = 0
let f_low = 0
let bracketed = 0
let v_a = v_low
let f_a = 0
let v_b = v_high
let f_b = 0
let best = -1
let best_miss = 1e9
let below_seen = 0
let above_seen = 0
let done = 0
let trimmed = 0
let f_trim = 0
let v_trim = 0

while k lt levels
  * choose the level's VCTRL
  if k eq 0
    let v = v_high
  end
  if k eq 1
    let v = v_low
  end
  if k eq 2
    * start the search at the record's Vctrl, or mid-bracket if it lies outside
    let inside = (record_vctrl gt v_a) * (record_vctrl lt v_b)
    let v = inside * record_vctrl + (1 - inside) * (v_a + v_b) / 2
  end
  if k eq 3
    * Follow the line from 0.3 V through the first search level. It lands
    * close at tt and ff, where f rises nearly linearly from about 0.3 V,
    * and too high at ss, where the ring starts later.
    let df = level_f[2] - level_f[1]
    let sloped = df gt 0
    let guess = level_v[2] + sloped * (target - level_f[2]) * (level_v[2] - level_v[1]) / (df + (1 - sloped))
    let inside = sloped * (guess gt v_a) * (guess lt v_b)
    let v = inside * guess + (1 - inside) * (v_a + v_b) / 2
  end
  if k gt 3
    * Solve the parabola through the last three levels, leaving out 0.3 V
    * where the ring may not run, for the root inside the bracket nearest
    * the last level. Where it has none, take the line through the last
    * two levels, and where that leaves the bracket too, its middle.
    let i0 = k - 1
    let i1 = k - 2
    let i2 = (k ge 5) * (k - 3)
    let x0 = level_v[i0]
    let x1 = level_v[i1]
    let x2 = level_v[i2]
    let y0 = level_f[i0]
    let y1 = level_f[i1]
    let y2 = level_f[i2]
    let d01 = (y1 - y0) / (x1 - x0 + (x1 eq x0))
    let d12 = (y2 - y1) / (x2 - x1 + (x2 eq x1))
    let curve = (d12 - d01) / (x2 - x0 + (x2 eq x0))
    let linear = d01 - curve * (x1 - x0)
    let rest = y0 - target
    let disc = linear * linear - 4 * curve * rest
    let bent = (abs(curve) gt 1e-6) * (disc ge 0)
    let root = sqrt(abs(disc))
    let u1 = bent * (0 - linear + root) / (2 * curve + (1 - bent))
    let u2 = bent * (0 - linear - root) / (2 * curve + (1 - bent))
    let in1 = bent * (x0 + u1 gt v_a) * (x0 + u1 lt v_b)
    let in2 = bent * (x0 + u2 gt v_a) * (x0 + u2 lt v_b)
    let pick2 = in2 * ((in1 eq 0) + in1 * (abs(u2) lt abs(u1)))
    let pick1 = in1 * (1 - pick2)
    let sloped = d01 ne 0
    let straight = x0 + sloped * (target - y0) / (d01 + (1 - sloped))
    let in_straight = sloped * (straight gt v_a) * (straight lt v_b)
    let use_straight = (1 - pick1 - pick2) * in_straight
    let use_middle = (1 - pick1 - pick2) * (1 - in_straight)
    let v = pick1 * (x0 + u1) + pick2 * (x0 + u2) + use_straight * straight + use_middle * (v_a + v_b) / 2
  end
  let from = gate_at + high_settle
  let max_step = high_step
  if k eq 1
    let from = gate_at + low_settle
    let max_step = level_step
  end
  if k ge 2
    let from = gate_at + search_settle
    let max_step = level_step
  end
  let to = from + window

  * run the level
  alterparam vlevel = $&v
  reset
  tran $&max_step $&to 0 $&max_step
  let reached = time[length(time) - 1] ge to * 0.999

  * find the rising crossings of R0 through VDD/2 inside the window
.include window.inc
  let ran = reached * (edges ge least) * (span ge least_span)
  let estimated = reached * (edges ge 2)
  let f_est = estimated * 1e-9 * abs(edges - 1) / (span + (1 - estimated))
  let level_v[k] = v
  let level_f[k] = f_est
  let level_ran[k] = ran
  let from_ns = 1e9 * from
  let span_ns = 1e9 * span
  echo "trim: level $&k at VCTRL $&v V, $&edges rising crossings of R0 from $&from_ns ns spanning $&span_ns ns, about $&f_est GHz"
  if reached eq 0
    echo "trim: level $&k stopped early, so it gives no frequency"
  end

  * keep the ends of the range as the search's bracket
  if k eq 0
    let high_ran = ran
    let f_high = f_est
    let v_b = v
    let f_b = f_est
  end
  if k eq 1
    let low_ran = ran
    let low_reached = reached
    let low_edges = edges
    let f_low = f_est
    let v_a = v
    let f_a = f_est
    let bracketed = high_ran * (f_b ge target) * reached * (f_a lt target)
    if bracketed eq 0
      echo "trim: 1 GHz is not inside the frequencies at VCTRL 0.3 and 1.2 V, so the search does not run"
      let done = 1
    end
  end

  * narrow the bracket and keep the search level nearest 1 GHz
  if k ge 2
    let above_target = f_est ge target
    let v_a = above_target * v_a + (1 - above_target) * v
    let f_a = above_target * f_a + (1 - above_target) * f_est
    let v_b = above_target * v + (1 - above_target) * v_b
    let f_b = above_target * f_est + (1 - above_target) * f_b
    let below_seen = below_seen + (1 - above_target)
    let above_seen = above_seen + above_target
    let miss = abs(f_est / target - 1)
    let nearer = ran * (miss lt best_miss)
    let best = nearer * k + (1 - nearer) * best
    let best_miss = nearer * miss + (1 - nearer) * best_miss
    let done = best_miss le tolerance
  end

  let k = k + 1
  if done
    break
  end
end

* Keep the trim only when the nearest level lies within the tolerance, or
* when search levels fell on both sides of 1 GHz. A search that saw one
* side only has run into an end of the range, and its nearest level is not
* a trim however close it reads.
let bracketed_by_search = (below_seen gt 0) * (above_seen gt 0)
let trimmed = bracketed * (best ge 2) * (((best_miss le tolerance) + bracketed_by_search) gt 0)
if trimmed
  let f_trim = level_f[best]
  let v_trim = level_v[best]
  let searched = k - 2
  let chosen = best - 1
  echo "trim: trimmed at VCTRL $&v_trim V by search transient $&chosen of $&searched"
end
if bracketed * (best lt 2)
  echo "trim: no search level gave whole periods spanning 3 ns"
end
if bracketed * (best ge 2) * (trimmed eq 0)
  echo "trim: every search level fell on one side of 1 GHz and none within 0.2 %, so the search ran into an end of the range"
end
