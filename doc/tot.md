# ToT code against gate width

The code that a gate of known width leaves in the counter is what a pixel's user sees. The tot testbench (`benches/tot.sp`) measures it on the extracted block at tt, ss and ff, trimmed to 1.00 GHz at each corner, and its post script (`benches/tot.tcl`) turns the run's log into the figures below. Every sign-off run holds these rows:

| Row | Figure | Limit | Kind |
|---|---|---|---|
| inl | `tot.inl_lsb` | at most 1 LSB | specification |
| dnl | `tot.dnl_lsb` | at most 0.5 LSB | stretch |
| first_edge | `tot.first_edge_periods` | at most 1.5 periods | stretch |
| stop_errors | `tot.stop_errors` | 0 | project |
| tot_checks | `tot.check_misses` | 0 | project |
| tot_count | `tot.count_misses` | 0 | project |

## How the code is measured

The testbench drives the block as every testbench of the block does, with VCTRL through 10 kOhm, GATE through `sg13g2_inv_1` and `sg13g2_inv_2`, RESET_B through `sg13g2_inv_1`, and an `sg13g2_inv_1` load on each Q. It first trims VCTRL to 1 GHz with the tune testbench's search (`benches/trim.inc`). Each gate rises 175 ps into the transient at the source, with 50 ps edges, and every width below is the width at the block's GATE pin, between its crossings of VDD/2.

**Long gate.** One gate of 32.4 ns from the operating point gives the time of every rising crossing of CK through VDD/2 after GATE rises (e_k for the k-th). The same run checks the counter bit by bit. A carry through all five bits takes longer than a period, so the whole code is never valid while the ring runs. Instead, bit 0 must toggle exactly once between neighbouring edges of CK, and each later bit exactly once between neighbouring falling edges of the bit before it, never before the first such edge, and at most once after the last (exactly once if the last is more than 2 ns before the end). `count_misses` counts the windows that break this rule.

**Stop latency.** The hold flop samples GATE on each falling edge of R2, and the block stops shortly after the rising edge of CK that follows the first sample of GATE low, so code k appears for a gate that ends about one period and a stage delay before e_k (see `doc/ring_timebase.md`). The stop-phase sweep finds this latency at both parities. Eight gates half a period apart run from two periods before e_4 to half a period after e_5, and ten more gates bisect each of the changes to code 4 (odd to even) and to code 5 (even to odd), from half a period down to about 0.49 ps. Each gate is one transient from the operating point, like the long gate, so its edges fall where the long gate's did. The change to code T is placed in the middle of its last bracket, and its latency is that width less e_T.

**Transitions.** The width at which code k first appears is

W_k = e_k + latency of k's parity

and the figures take every W_k from 2 to 30 ns. A least-squares line W = a + b k through them gives the LSB b (`lsb_ps`), and

INL_k = (W_k - a - b k) / b,  DNL_k = (W_(k+1) - W_k) / b - 1

`inl_lsb` and `dnl_lsb` are the largest magnitudes. `first_edge_periods` is e_1 / b, the delay from GATE rising at the pin to the first counted edge of CK. A gate of at most 30 ns leaves at most 31 counts, so no code in the range wraps the 5-bit counter. The long gate runs past 32 counts, and its toggle windows check the wrap.

**Stop errors.** Every sweep gate is read 3.5 ns after GATE falls at the pin, which leaves the block up to one and a half periods to stop and the carry time to settle. Its code must be one of the two neighbours of the transition nearest its width, and no Q may flip or sit between 20 % and 80 % of VDD from then until 4.5 ns after the fall. `stop_errors` counts the gates that break either rule.

**Check gates.** One last transient runs four gates, 0.3 LSB either side of the last transition below 30 ns and of the first above 2 ns, each read and reset before the next. Each gate is read as the sweep gates are, then RESET_B is pulsed low for 2 ns, 4.7 ns after GATE falls. The first gate starts from the operating point and the others after about 0.75 ns of park, so the codes are checked after a long park and after short ones (design review B3). `check_misses` counts the gates whose code is not the one that the transitions predict, or that changes after the stop.

## Figures

| Figure | What it is |
|---|---|
| `inl_lsb`, `dnl_lsb` | largest INL and DNL magnitude over the transitions from 2 to 30 ns, in fitted LSB |
| `first_edge_periods` | delay to the first counted edge, in fitted LSB |
| `stop_errors` | sweep gates with a code that is neither neighbour, or that changes after the stop |
| `check_misses` | check gates whose code is not the predicted one, or changes after the stop |
| `count_misses` | windows of the long gate in which a bit toggles other than once |
| `lsb_ps` | the fitted LSB |
| `transitions` | the number of transitions in the range |
| `latency_even_ps`, `latency_odd_ps` | the stop latency of even and odd codes (negative when a code appears before its edge) |
| `bracket_ps` | the wider of the two last bisection brackets |

The post script prints no figure, and the run fails, when the log does not end its gates with `tot: done`, when a `tot:` line is not one of the testbench's data lines or holds a value that is not a number, when the edges are out of order, an edge or a bit of the long gate is missing, when the long gate's transitions end before 30 ns, when the sweep does not bisect one even and one odd code to within 2 ps, or when a check gate ends within 0.1 LSB of a transition, where its code would be undecided.

## Results

The retimed block holds every row at every corner. The figures below come from `signoff sim signoff/ring_timebase.toml tot --corner tt` (and ss, ff) on the extracted block of the working tree that became this commit, with the testbench as committed.

| Corner | VCTRL (V) | LSB (ps) | INL (LSB) | DNL (LSB) | First edge (periods) | Latency, even / odd (ps) | stop_errors | check_misses | count_misses |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.618 | 1000.0 | 0.0047 | 0.0067 | 0.814 | -1355.1 / -1352.2 | 0 | 0 | 0 |
| ss, 1.08 V, 80 C | 0.777 | 999.3 | 0.0075 | 0.0087 | 1.005 | -1480.8 / -1477.3 | 0 | 0 | 0 |
| ff, 1.32 V, -20 C | 0.559 | 999.6 | 0.0217 | 0.0090 | 0.657 | -1283.6 / -1280.2 | 0 | 0 | 0 |

Each run takes 28 transitions (codes 4 to 31 lie between 2 and 30 ns), brackets both code changes to 0.49 ps, and reads 30, 31, 3 and 4 at its check gates. At tt the largest INL is at code 5, among the first periods after the start, which run a little slower (`doc/topology_study.md`). An independent least-squares fit of the tt run's transitions, done with awk on the log, gave an LSB of 1000.000 ps and an INL of 0.00472 LSB at code 5, against 1000.0 ps and 0.0047 LSB from the post script.

The same testbench on the block that GATE stopped directly, before the retime, gave these figures (the same commands on the working tree before the retime, with the testbench as it then was: a 0.5 ns reset pulse, codes read 2.5 ns after GATE fell and watched to 4 ns, eleven coarse gates a quarter period apart and nine bisections):

| Corner | INL (LSB) | DNL (LSB) | Latency, even / odd (ps) | stop_errors | check_misses |
|---|---|---|---|---|---|
| tt | 0.0063 | 0.0084 | -306.5 / -303.6 | 0 | 0 |
| ss | 0.0106 | 0.0069 | -407.9 / -407.4 | 1 | 3 |
| ff | 0.0291 | 0.0121 | -202.1 / -199.2 | 0 | 0 |

At ss the last gate of the bisection of the change to code 5, 4474.47 ps at the pin, left code 5 with bit 0 between the rails until about 3 ns after the stop. A scratch run of single gates 0.1 ps apart found two such gates, 4474.35 and 4474.45 ps, in a row of 16 from 4473.1 to 4474.6 ps. The in-flight edge had left R0 at 0.69 V, and CK rose to 0.84 V for about 0.4 ns. The three check misses at ss came from the testbench, which then pulsed RESET_B low for only 0.5 ns: bit 0 kept a one through it, so the gates after the first read one too many. The pulse is now 2 ns long.

## What the testbench does not cover

- INL and DNL come from the edges of one gate that starts from the operating point, with the stop latency of codes 4 and 5 applied to every code of the same parity. At tt the latency of codes 30 and 31, bisected the same way in a scratch run, came within about 1 ps of that of codes 4 and 5 on the block that GATE stopped directly (a copy of the testbench with the sweep moved to codes 30 and 31 and the long gate to 34.4 ns, `signoff sim signoff/ring_timebase.toml tot --corner tt` on the working tree of this release before the retime, outside CI). A latency that drifted along the count would not show in INL.
- The park before a gate moves its edges (design review B3). The check gates after about 0.75 ns of park only show that a shift stays under 0.3 LSB at the transitions they straddle (to codes 4 and 31 on this block), and no gate runs after a park of 1 us. The -20 C points, where B3 saw the largest shift (0.52 LSB at ss, 1.08 V), are not locked corners and are not run.
- The sweep crosses the changes to codes 4 and 5 only. The carries into bits 3 and 4 (codes 8 and 16) are checked while the ring runs, by the long gate's toggle windows, but no gate stops on them.
- The toggle windows count a later bit's toggle in the window after the earlier bit's falling crossing. A counter whose bits switched together within one time step would be miscounted, which a ripple counter does not do.
- A gate that ends before the hold flop's first sampling edge (the first falling edge of R2, between the first and second counted edges) stops the ring at once and can cut an edge of R0 short. A gate that ends on that edge can leave a code more than one count high, which settles later than 3.5 ns after GATE falls. Codes are valid for gates of 2 to 30 ns, and the testbench runs no shorter gate.
- The hold flop samples GATE asynchronously. A GATE that falls inside its setup and hold window leaves the flop to resolve, and the bisection to 0.49 ps found no code error there at any corner, but a flop that resolved more slowly than the points that the bisection reached would not be seen.

## Tests

`tests/tot.test` runs the post script's arithmetic on synthetic logs: an INL just inside and just past 1 LSB (0.995 and 1.005, from shifts that leave the fitted line where it was), unequal errors of both signs in both orders, a missing transition, codes that skip or change after the stop, codes past 32, bisection brackets either side of 2 ps, and truncated, garbled and out-of-order logs, which must fail. `tests/benches.test` runs the testbench itself on stand-in blocks in `tests/cases/` (`tot_standin_*.spice`): an ideal ring and counter, a counter that steps from 4 to 6, a Q4 that flips 4 ns after every fall of GATE, and a garbled and a missing netlist.
