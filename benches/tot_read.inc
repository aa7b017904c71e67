* GATE pin crossings of a transient and the code that each gate leaves

* Each crossing through VDD/2 is placed by linear interpolation between the
* two time points around it. The caller reads gates_seen, check_rise,
* check_fall, gate_code and gate_changed, and the rest is scratch. A gate's
* code is read settle after its fall, and a bit that changes or passes
* between 20 % and 80 % of VDD from then until watch_to after the fall
* marks the gate as changed.
let half = v(vdd) / 2
let points = length(time)
let last = points - 1
let beforelast = points - 2
let early = time[0,$&beforelast]
let late = time[1,$&last]
let level = v(gate) - half
let below = level[0,$&beforelast]
let above = level[1,$&last]
let slope = above - below + (above eq below)
let crossing = early + (late - early) * (0 - below) / slope
let rising = (below lt 0) * (above ge 0)
let falling = (below ge 0) * (above lt 0)
let rise_times = rising * crossing + (1 - rising) * 1
let fall_times = falling * crossing + (1 - falling) * 1
let gates_seen = 0
while gates_seen lt checks
  let next_rise = vecmin(rise_times)
  let next_fall = vecmin(fall_times)
  if next_fall gt 0.5
    break
  end
  let check_rise[gates_seen] = next_rise
  let check_fall[gates_seen] = next_fall
  let rise_times = rise_times + (rise_times le next_rise) * 1
  let fall_times = fall_times + (fall_times le next_fall) * 1
  let gates_seen = gates_seen + 1
end

* read each gate's code and watch it
let read_index = 0
while read_index lt gates_seen
  let read_at = check_fall[read_index] + settle
  let read_end = check_fall[read_index] + watch_to
  let after = time ge read_at
  let first_after = after[1,$&last] * (1 - after[0,$&beforelast])
  let in_watch = (time ge read_at) * (time le read_end)
  let pair_watch = in_watch[0,$&beforelast] * in_watch[1,$&last]
  let code_read = 0
  let unsettled = 0
  let weight = 1
  foreach node q0 q1 q2 q3 q4
    let state = v($node) gt half
    let bit = floor(mean(first_after * state[1,$&last]) * length(first_after) + 0.5)
    let code_read = code_read + weight * bit
    let flips = pair_watch * abs(state[1,$&last] - state[0,$&beforelast])
    let middle = in_watch * (abs(v($node) - half) lt 0.3 * v(vdd))
    let unsettled = unsettled + mean(flips) * length(flips) + mean(middle) * length(middle)
    let weight = 2 * weight
  end
  let gate_code[read_index] = code_read
  let gate_changed[read_index] = unsettled gt 0.5
  let read_index = read_index + 1
end
