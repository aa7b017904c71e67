tspc_toggle divide-by-two limit

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/netlist/tspc_toggle.spice
.param vdd=1.2

.param freq=1e9 period={1/freq} edge=20p start=200p

* drive supplies, clock and reset
vsupply VDD 0 {vdd}
vground VSS 0 0
vclock CLOCK_IN 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vreset RESET_B 0 pwl(0 0 100p 0 120p {vdd})

* place clock buffer, cell and loads
xbuffer1 CLOCK_B CLOCK_IN VDD VSS sg13g2_inv_1
xbuffer2 CK CLOCK_B VDD VSS sg13g2_inv_2
xdut CK RESET_B Q QB VDD VSS tspc_toggle
xqload Q_LOAD Q VDD VSS sg13g2_inv_1
xbit1 BIT1 BIT1_B QB BIT1_B VDD VDD VSS sg13g2_dfrbp_1

.control
set num_threads=1

* set the search
compose coarse values 1 2 3 4 5 6 8 10
let listed = length(coarse)
let refine = 4
let runs = listed + refine
let settle = 4
let count = 16

* Keep start equal to the .param above. Step is the linearized sample spacing.
let step = 1e-12
let start = 200e-12

* clear the search state
let run = 0
let ghz = 0
let fmax = 0
let high = 0
let alive = 1
let pass = 0
let k = 0
let broken = 0

* Every listed frequency is run, so a failing band below a passing one still
* shows in the log. A frequency counts for f_max_ghz only when every lower one
* passed too. The refinement halves the gap above the last pass, and is skipped
* when nothing passed.
repeat $&runs
* pick the next frequency
  if run lt listed
    let ghz = coarse[run]
  else
    if high eq 0
      let high = fmax * 1.25
    end
    let ghz = (fmax + high) / 2
  end
  let pass = 0

* simulate it from reset
  if run lt listed or fmax gt 0
    let fhz = ghz * 1e9
    alterparam freq = $&fhz
    reset
    let tstop = start + (settle + count + 1.5) / fhz + 500e-12
    let reached = 0
    tran $&step $&tstop 0 5p

*   Judge only a transient that reached its end, because ngspice takes a
*   condition it cannot evaluate as false and would skip every check below.
    let reached = time[length(time) - 1] ge tstop * 0.999
    if reached eq 0
      let broken = 1
    end
    linearize v(vdd) v(q) v(qb)
    let rail = vecmax(v(vdd))
    let points = length(v(q))
    let last = points - 1
    let beforelast = points - 2
    let periodsteps = 1 / (fhz * step)
    let settled = floor((start + settle / fhz) / step)
    let pass = reached

*   Give each output its own windows, one clock period long and centred
*   between two of its crossings, because its rising and falling delays differ.
    let where = vector(points - 1)
    foreach node q qb
      if pass
        let upper = v($node) gt rail / 2
        let flips = abs(upper[1,$&last] - upper[0,$&beforelast])
        let first = vecmin(where + 1e9 * (1 - flips) + 1e9 * (where lt settled))
        let second = vecmin(where + 1e9 * (1 - flips) + 1e9 * (where le first))
        let begin = floor((first + second) / 2)
        let finish = floor(begin + count * periodsteps)
        if finish gt beforelast
          let pass = 0
        end
      end

*     check one crossing per period and both rails per two
      if pass
        let k = 0
        while k lt count
          let from = floor(begin + k * periodsteps)
          let to = floor(begin + (k + 1) * periodsteps)
          let afterfrom = from + 1
          let beforeto = to - 1
          let crossings = floor(mean(abs(upper[$&afterfrom,$&to] - upper[$&from,$&beforeto])) * (to - from) + 0.5)
          if crossings ne 1
            let pass = 0
          end
          if k % 2 eq 0
            let spanend = floor(begin + (k + 2) * periodsteps)
            let span = v($node)[$&from,$&spanend]
            if vecmax(span) lt 0.9 * rail or vecmin(span) gt 0.1 * rail
              let pass = 0
            end
          end
          let k = k + 1
        end
      end
    end

*   report the run
    if pass
      echo "tspc: run $&run at $&ghz GHz and $&rail V divides by two"
    else
      echo "tspc: run $&run at $&ghz GHz and $&rail V fails"
    end
    destroy all
  end

* update the search
  if run lt listed
    if pass and alive
      let fmax = ghz
    else
      if alive
        let high = ghz
      end
      let alive = 0
    end
  else
    if pass
      let fmax = ghz
    else
      let high = ghz
    end
  end
  let run = run + 1
end

* report the limit, unless a transient failed
if broken eq 0
  echo "f_max_ghz = $&fmax"
else
  echo "tspc: a transient stopped early, so no f_max_ghz is given"
end
.endc

.end
