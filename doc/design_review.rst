Design review
=============

The plan (Illtoc architecture) was reviewed before any design work by reviewers who had only the requirements and the plan, and a second set of cases was raised later against the same plan. The tables keep each failing case, what the plan does about it and the test or run that covers it. A row is closed only when the test or run that covers it exists: a test must run in CI, and a study run must be named in the document that reports it (``doc/topology_study.md``, ``doc/ring_timebase.md``). Severity is the review's.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - Supply row. Trial sizings changed frequency by +25 % to +48 % over VDD 1.08 to 1.32 V at fixed VCTRL, against 15 %. Sources fall into triode near the output crossing, and a long diode PMOS leaves the bias replica 0.19 to 0.22 V of drain voltage at 1.08 V.
     - high
     - Source next to the inverter and switch at the rail (drawn so in ``ring_stage``). PMOS ratio ``ap`` is a key of its own. The replica must stay saturated at 1.08 V and the supply change is a two-sided constraint checked in ngspice. A topology study comes before the search.
     - The topology study (``doc/topology_study.md``) chose a stage with a supply change of 7.23 % at its null on extracted stages, and the bias replica 90 mV above saturation at 1.08 V (study run of attempt 5). On the extracted block, the supply testbench holds row supply_change in every CI run: 7.43 % over 1.08 to 1.32 V at the record's Vctrl, tt, 27 C (``doc/temperature_supply_hold.md``, sign-off run in CI on commit e8a6fae). The tool test on the replica at 1.08 V, which covers the sizing search, comes with the sizing tool (pending row illtoc:size:record).
     - closed
   * - 2
     - Reach at ss, 1.08 V, 80 C. At VCTRL 1.2 V a trial ring gave 0.95 of its tt null frequency. The null moves with the source length (near 0.99, 0.57 and 0.51 V for L of 0.13, 0.5 and 1 um).
     - high
     - The search holds f(1.2 V, ss, 1.08 V, 80 C) over f(null, tt) at 1.25 or more, checked in ngspice.
     - The topology study's chosen stage reaches 1.378 times its null frequency at ss, 1.08 V, VCTRL 1.2 V and 80 C, and 1.469 times at -20 C, on extracted stages (study run of attempt 5). On the extracted block, the tune bench holds reach_high, reach_low and reach_trim at all 27 points of corner, supply and temperature in every CI run. At ss, 1.08 V, 80 C the ring reaches 1.4052 GHz at VCTRL 1.2 V, 1.37 times its 1.026 GHz at the record's Vctrl at tt, and every point trims to within 0.18 % of 1 GHz (``doc/reach.md``, sign-off run in CI on commit 13737b2). The sizing search's own check of the budget comes with the sizing tool (pending row illtoc:size:record).
     - closed
   * - 3
     - CI time. The planned bench counts needed about 3200 to 5400 core-seconds in the spec step against 22 minutes on 2 cores.
     - high
     - Two transients per tune point with a VCTRL staircase, tot transitions from one gate's edge times, hold parked at a coarse step, budget in simulated ns.
     - A timed ``.ci/run`` on two cores, recorded in ``doc/ci_time.md``: 38.7 minutes on commit 13737b2, of which the tune bench's 27 points take about 27 minutes of the two cores. The same page gives the time left, 21 minutes, and what each bench still to come may cost. The tune bench needs 2356 ns, not the planned 540 ns, because every level settles after its restart (B3).
     - closed
   * - 4
     - Re-sizing with extracted wiring can't be reproduced in CI, which has no extraction before it sizes, so a fresh record would differ on every landing.
     - high
     - ``c_wire`` per ring node is a committed input and the tool sizes only from committed inputs. A test holds ``c_wire`` within 25 % of the extracted wiring.
     - CI record comparison and the ``c_wire`` test. Neither exists yet, since the sizing tool is not built.
     - open
   * - 5
     - Bit 0 floats while the ring is parked. At ff, 1.32 V, 80 C, leakage moves a plain TSPC's floating node by 0.15 to 0.4 V per us, so the code starts one too high.
     - medium
     - Weak keeper on the stored node of ``tspc_toggle``, forced by RESET_B.
     - Row tspc_hold: bench ``tspc_hold`` holds Q, QB and the stored node for 100 us after reset and after one toggle, at ss 1.08 V and ff 1.32 V, both at 80 C, on the extracted cell. On the block, the hold testbench holds row hold_code at the same two points in every CI run: no code change over 100 us after reset and 100 us after a gate, and bit 0's stored node within 1.04 mV of its rail (``doc/temperature_supply_hold.md``, sign-off run in CI on commit e8a6fae).
     - closed
   * - 6
     - Stop mid-edge. GATE falling during the tap's edge can pass a runt CK pulse, and Q0 can settle late or flip, an error of up to 2 LSB.
     - medium
     - Keepers make bit 0 regenerative, a stop-phase sweep proves it, and the stop is retimed to the tap if the sweep fails. The sweep failed at ss, so the stop is retimed: a hold flop samples GATE on the last stage's falling edge and holds EN high until it samples GATE low, so the ring stops after a rising edge of R0 (``doc/ring_timebase.md``).
     - Rows stop_errors, tot_checks and tot_count of the tot testbench at tt, ss and ff in every CI run (``doc/tot.md``). On the block that GATE stopped directly, one gate of the bisection at ss, 1.08 V, 80 C left bit 0 between the rails until 3 ns after the stop. On the retimed block every corner gives 0 at all three rows (``signoff sim`` runs named in ``doc/tot.md``).
     - closed
   * - 7
     - The tool stops at VCTRL 0.3 V, because ngspice prints an error when a slow ring gives too few edges for a measure.
     - medium
     - Named measures may fail, a stalled ring returns a typed no-oscillation result with an upper bound, and the null brackets only where both temperatures oscillate.
     - ``tests/ngspice.test`` in CI: ngspice-ring-stalled runs a starved ring at VCTRL 0.3 V and -20 C and gets a stalled result with a bound, not a number, and ngspice-measure-allowed and ngspice-measure-not-allowed show a failing measure passed over only when it is named. The study's null search (``study/measure.tcl``) brackets only where both temperatures run.
     - closed
   * - 8
     - Current split. The kit's Liberty gives the four flops 48 to 71 uA at their summed clocks, against 30 uA in the first plan.
     - medium
     - Budget of 70 uA for the flops, 120 uA ring, 15 uA bias, 50 uA buffer and TSPC, 45 uA margin.
     - The block's power bench (row supply_current) in CI. At tt, trimmed to 1 GHz, the block draws 227.8 uA, 106.2 uA on VDDA (ring and bias) and 121.6 uA on VDD (gate driver, tap buffer and counter), against 300 uA (``doc/reach.md``, sign-off run in CI on commit 13737b2). The digital part is over this budget's 120 uA by 1.6 uA, and the row holds with 72 uA to spare. The retimed stop adds a flop clocked every period: the same bench gives 261.3 uA at tt, 148.7 uA of it on VDD, and the row holds with 39 uA to spare (``doc/ring_timebase.md``).
   * - 9
     - The trim window is as wide as the step error. A 20 ps maximum step moved the frequency by 0.49 %.
     - medium
     - One maximum step of at most 5 ps for tool and benches, converged to 0.1 %, and the trim aims at 0.2 %.
     - ``tests/step.test`` in CI runs the block record's ring at its Vctrl with the project's 5 ps step and with 2.5 ps, and holds the change under 0.1 % (it was 0.008 %). ``study/step.tcl`` gives the table from 20 ps down to 1 ps in ``doc/topology_study.md``. The driver's ``max_step`` is the one step of the tool, and the tspc benches use 5 ps too.
     - closed
   * - lead
     - The differential cell may stop oscillating at VCTRL 1.2 V at ff, 1.08 V, as the reference thesis reports above about three times its nominal current at low supply (chapter 5.2). Not shown by the review.
     - open lead
     - None yet. The differential ring is held on its schematic and is not drawn.
     - The differential ring's tune bench at that corner, not built yet.
     - open

Review of the changed budgets and the supply trials
---------------------------------------------------

The plan's stage-topology section and its current and supply budgets were changed after scratch trials, and read again against the raw trial data. These are that review's findings, numbered on from the first review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 10
     - Three trial rows were quoted at a VCTRL that was not their temperature null. At its own null (0.650 V) the Wn 3 um, Nsource 0.8 sizing gave 1.135 GHz, +14.9 %, 162 uA and a reach ratio of 1.16, which breaks four budgets at once.
     - high
     - Every trial figure is quoted at its own null, and 1.00 GHz points are interpolated within a family.
     - Every figure of the topology study is taken at the candidate's own null, found by a VCTRL grid and bisection to 5 mV (``study/measure.tcl``). Attempt 1 runs every trial row again at its own null (``doc/topology_study.md``).
     - closed
   * - 11
     - Schematic and extraction disagree. The same draft stage ran at 0.89 GHz in a trial deck and at 1.02 GHz in a deck of extracted cells, and a like-for-like deck gave 1.124 GHz on the schematic against 1.024 GHz extracted.
     - medium
     - The extraction cost is stated, and the study sizes with the extracted node load.
     - Attempts 2 to 5 of the study run on extracted stages. ``study/crosscheck.tcl`` runs the chosen record on schematic and on extracted stages, each with the return wire, and the extracted ring ran 0.8 % faster at the null (1.003 against 0.995 GHz). ``study/block.tcl`` runs the drawn block, extracted with R and C, against the study's ring at the record's Vctrl: the block runs 2.2 % faster (1.0251 against 1.0029 GHz, run named in ``doc/ring_timebase.md``). The block is signed off on its extracted netlist in every CI run.
     - closed
   * - 12
     - Wiring per ring node. Flat sizings make stages 22 to 25 um long with one finger per device, and the return wire of a three-stage row adds about 8 to 11 fF to one node, against 2 fF in the trials.
     - medium
     - The study takes its node load from an extracted stage and the return wire, and weighs N = 5, a folded row and devices drawn with fingers.
     - Devices wider than 5 um are drawn with fingers, so the chosen stage is 12.7 um wide and its three-stage return wire is estimated at 6.0 fF. Every attempt from 2 on runs on extracted stages with that wire, and attempt 4 weighs N = 5 and a folded row. The drawn row replaced the estimate: the return node R2 carries 9.07 fF of wiring in the extracted block, against 10.84 fF in the study (4.80 fF in the cells and 6.04 fF estimated), and R0 carries 5.97 fF with its tap wire (``study/block.tcl``, ``doc/ring_timebase.md``).
     - closed
   * - 13
     - Current split without margin. 160 + 100 + 40 uA reached 300 uA exactly, and the 100 uA counter line used flops on their schematics, while the Liberty gives them up to 71 uA.
     - medium
     - Ring and bias 150 uA on their own supply, counter with buffer and gate inverter 110 uA, 40 uA margin.
     - The study reads ring, bias, tap buffer and counter on their own supplies at 1 GHz: the chosen stage draws 89.4 and 19.3 uA, the buffer and counter 82.8 uA, with the kit flops on their schematics. The block has a supply pin of its own for the ring and bias (VDDA), and the power bench prints their current beside the total in every CI run: 106.2 uA for ring and bias (18.8 uA of it the bias branch) and 121.6 uA for the rest, 227.8 uA in all (``doc/reach.md``, sign-off run in CI on commit 13737b2). Ring and bias stay 44 uA under their 150 uA line, the counter, buffer and gate inverter run 11.6 uA over their 110 uA, and the total keeps 72 uA of margin. With the retimed stop of this release the rest draws 148.7 uA and ring and bias 112.6 uA (``doc/ring_timebase.md``).
     - closed
   * - 14
     - A supply-compensating bias would draw DC current through the VCTRL pin. The benches drive VCTRL through 10 kOhm, so the source-gate voltage would sit about 50 mV below the null the tool found, where the spread is about 8 %.
     - medium
     - Such a bias may draw no DC current through VCTRL.
     - The chosen bias takes only gates on VCTRL, no such bias was built, and every study run drives VCTRL through 10 kOhm. On the extracted block, the tempco testbench drives VCTRL through 10 kOhm and holds row temp_spread in every CI run: 0.80 % over -20 to 80 C at tt (``doc/temperature_supply_hold.md``, sign-off run in CI on commit e8a6fae).
     - closed

Second review
-------------

These cases were raised by reading the plan and the specification, without simulation. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - The plan's stop-phase sweep spans one tap edge (40 phases of 2 ps). If that edge is an even-to-odd count, where the TSPC's stored node passes its keeper's trip point first, a runt can still clock bit 1 on an odd-to-even count and give a code two too high, and stop_errors stays zero.
     - medium
     - The tot bench must sweep the stop across one odd-to-even and one even-to-odd count and bisect each code change to well below 2 ps. The stop is retimed if either gives a wrong code.
     - The tot testbench bisects the changes to code 4 (odd to even) and code 5 (even to odd) to 0.49 ps at tt, ss and ff in every CI run, and row stop_errors holds at 0 (``doc/tot.md``). The stop was retimed after the even-to-odd change at ss gave a code that settled late.
     - closed
   * - 2
     - Nothing checks the trnoise amplitude independently. The jitter bench and the prediction share the conversion from .noise to trnoise, so an error of 2 in it would hide a 12 ps jitter as 6 ps.
     - medium
     - A test injects the sized trnoise into a static biased inverter and compares the output rms with the integrated .noise over the same bandwidth, tightly enough to catch a factor of 2.
     - That test, with the noise part of the tool, not built yet. The rule stands in the reason of the pending row for the trnoise sizing.
     - open
   * - 3
     - The tune bench is budgeted too short. Seven VCTRL levels in 10 ns leave 1.4 ns each, two edges at 1 GHz, and a three-edge bound at 0.3 V of 1.4 GHz fails reach_low on a good ring. A usable length takes CI past 60 minutes.
     - high
     - Each level gets settling and at least 3 ns of measurement, the five middle levels give way to a short search for 1 GHz, and the source_shrunk fault runs at one failing ss point only. All 27 points stay in sign-off.
     - The block's tune bench in CI: each level runs from its own operating point, with its 5 ns window 8 ns after GATE at the ends of the range and 12 ns after GATE in the search, where the slowest point has settled to within 0.07 %. A search of at most five transients takes the place of the five middle levels, all 27 points run in every CI run, and the fault source_shrunk runs one ss point (``doc/reach.md``). The timed run is in ``doc/ci_time.md``.
     - closed

Found by the topology study
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - S1
     - The plan's ``c_wire`` counts the layout twice. For the chosen record at its null (tt, 1.2 V, 27 C), schematic stages with the return wire run at 0.995 GHz and extracted stages at 1.003 GHz, but schematic stages with the extracted IN and OUT wiring (4.80 fF) added on every node run at 0.779 GHz. The kit's model for schematics (``pre_layout=1``) already carries an allowance for layout parasitics, which the extracted devices (``pre_layout=0``) drop. A search that adds ``c_wire`` per node to schematic stages, as the plan's inputs say, sizes for a ring 22 % slower than the drawn one, with a larger Nsource, more current and a steeper supply response.
     - high
     - ``c_wire`` must hold only the wiring that no stage cell holds (the return wire and any wire between cells). The review of the study (R1) showed that schematic stages with that wire alone still misjudge the figures, so the search must verify its candidates on extracted stage cells, as the study does. The plan's inputs, its ``c_wire`` test and its "size" part change.
     - ``study/crosscheck.tcl`` (``doc/topology_study.md``). The sizing search and its ``c_wire`` test are not built yet.
     - open

Review of the topology study
----------------------------

The study's choice and its proposed change to ``c_wire`` were reviewed by a reviewer who had only the requirements, the plan, the study's report and the record, and who ran decks of their own at corners the study did not. The reviewer's runs used the record as it stood then (w35_s073 at 0.615 V, from study runs whose window opened 3 ns after GATE), and each case below was shown with a run. Checked and found sound on that record: row 1 at every corner of the specification's ranges (at least 1.360 GHz at VCTRL 1.2 V, lowest at ss, 1.08 V, 80 C, and stalled at VCTRL 0.3 V everywhere), the spread (1.04 %), the supply row at tt over -20 to 80 C and VCTRL within 5 mV of the null (10.33 % at worst), no DC current through VCTRL, the current with the extracted ``tspc_toggle`` (206 uA at 1 GHz, the counter line 97.4 uA), start-up at every corner run, and the study's cross-check. Not checked: sf and fs, mismatch, rows 4 and 6, hold, the real return wire, IR drop on the rails, and the time step away from tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - The change proposed in S1 is not enough. With only the return wire on schematic stages, the study's own measure passes sizing m8 of attempt 3 (1.013 GHz, supply 9.08 %, replica 51 mV, reach 1.270), while its extracted stages give 1.123 GHz, reach 1.210 and a replica margin of 43 mV (all with the early window of R2). w25_s095 reads 11.53 % on schematic stages against 13.88 % extracted. Across eight candidates the schematic frequency is off by -6 % to +3.5 % with the sign set by the device widths, the supply change reads 0.7 to 1.75 points low and the reach ratio 0.015 to 0.04 high, so the error falls on the unsafe side. A 25 % tolerance on ``c_wire`` also moves the frequency by 2.6 %, most of the 3 % trim budget.
     - high
     - The tool's ngspice verification runs on stage cells drawn by the Magic generator and extracted, as ``study/load.tcl`` does, with ``c_return`` as a named input on one node. The plan's inputs, its ``c_wire`` test and its "size" part change, and S1 now asks for this.
     - The study measures every candidate from attempt 2 on its extracted stages. The sizing search does not exist yet.
     - open
   * - R2
     - The study's window opened 3 ns after GATE, before VBP had settled through its decoupling capacitor. At -20 C, f read 0.52 % low (0.9891 against 0.9943 GHz settled), and the null of the chosen sizing moved one 5 mV step.
     - low
     - The window opens 13 ns after GATE (``illtoc/ring.tcl``), and every attempt was run again.
     - The study's attempts 1 to 5 on commit eb542bc (``doc/topology_study.md``).
     - closed
   * - R3
     - The report called the supply response monotonic and gave the end-to-end change. It peaked inside the range in 15 of 38 rows of the first run, the candidate chosen then among them (7.06 % from end to end against 7.47 % as max minus min).
     - low
     - The tables give the specification's max minus min, with the end-to-end change beside it, and the claim is gone.
     - ``study/table.tcl`` and the tables in ``doc/topology_study.md``.
     - closed
   * - R4
     - The ring deck's replica check failed to converge at ss, 1.08 V, -20 C, where ngspice's operating point of the whole ring fails.
     - low
     - The replica's operating point comes from a deck of the bias branch alone.
     - ``tests/ngspice.test`` (ngspice-replica-ss-cold, ngspice-replica-drop) in CI.
     - closed
   * - R5
     - At ss, 1.08 V, trimmed to 1 GHz, the replica leaves saturation (-44 mV at -20 C, about -120 mV at 80 C), and the supply change there is about 20 %.
     - low
     - None in this release. Row 3 binds at tt only, where the chosen replica keeps 90 mV. The plan's replica rule names no corner, and should name tt.
     - The reviewer's runs. The block's supply bench runs at tt.
     - open

Review of the block as drawn
----------------------------

Before the block was drawn, its topology as the study chose it (three stages, the bias replica over a replica of each switch, the MOS capacitors, the gate driver, the tap buffer and the counter) was reviewed by a reviewer who had only the requirements and a description of the changed part of the plan. The reviewer wrote their own decks at schematic level, with the plan's 6 fF on R2 as the only parasitic and a ``sg13g2_dfrbp_1`` toggle standing in for bit 0, and ran 19 of them. Checked and found sound in those runs: row 1 at every corner, supply and temperature end including sf and fs (at least 1.389 GHz at VCTRL 1.2 V, below 0.47 GHz at 0.3 V), the spread (1.2 %), the supply change at tt (6.1 % at 27 C, 9.1 % at -20 C), the current (205.7 uA at 0.99 GHz), the INL and DNL over one 30 ns gate at tt, ss and ff (at most 0.30 and 0.16 LSB), start-up and the first edge (0.5 to 0.7 periods), parking, and sigma(f)/f over 40 mismatch samples (1.62 %). Not checked: row 4, the project's bit 0, layout and extraction, supply impedance, and gates closer than 4 ns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - B1
     - The bias replica leaves saturation at ss, 1.08 V, at the VCTRL that trims the ring to 1 GHz (vds minus vdss of -41 mV at -20 C and -101 mV at 80 C, +7 mV at fs, 80 C). With VCTRL held there, the ss frequency rises 25 to 27 % from 1.08 to 1.32 V, against 6 % at tt. This is R5 with the trimmed VCTRL.
     - medium
     - None in this release. Row 3 binds at tt, where the replica keeps its margin, and every ss row is taken at one supply. The reviewer's fix, ap 6 with a diode of 3.94/0.5 um, gave +99 to +125 mV at ss, 1.08 V, but it changes the null, the current and rows 2 to 5, so it belongs to the sizing search, which must hold the replica margin at the trimmed VCTRL of every corner.
     - The reviewer's runs. The sizing search does not exist yet.
     - open
   * - B2
     - An edge in flight when GATE falls still reaches the counter. The NMOS switches open at once, the PMOS switches one inverter delay later, and R0 rises after the gate has closed. The reviewer saw a CK runt of 0.69 V (58 % of VDD) at tt for a 10.40 ns gate. On the extracted block at tt, R0 peaked at 0.43 to 1.14 V after the gate closed. For gates of 10.15 to 10.40 ns CK made a full edge after the stop and the code was 11, for 10.10 ns R0 reached 0.64 V, CK stayed low and the code was 10, and the code read 1.5 ns and 3 ns after the stop agreed at every one of 21 gate widths from 10.00 to 11.00 ns (a scratch sweep in 50 ps steps on the extracted block of commit a48b1b9, outside CI). A runt at the buffer's threshold, and what bit 0 does with it, were not resolved at that step.
     - medium
     - The tot bench's stop-phase sweep bisects the code change to well below 2 ps at both parities. If it finds a wrong code, the stop is retimed, or the tap is gated with GATE through ``sg13g2_nand2_1`` in place of ``sg13g2_inv_1``, which passed no late CK pulse in the reviewer's decks.
     - The sweep found this at ss, 1.08 V, 80 C: the in-flight edge left R0 at 0.69 V, CK rose to 0.84 V for about 0.4 ns, and bit 0 sat between 0.4 and 0.6 V until 3 ns after the stop. The stop is retimed by a hold flop on the last stage's falling edge (``doc/ring_timebase.md``), and rows stop_errors, tot_checks and tot_count hold at 0 at tt, ss and ff (``doc/tot.md``). The tap was not gated with GATE.
     - closed
   * - B3
     - The code depends on how long the ring was parked. The nodes between each switch and its source float while parked and drift for more than 1 us, so at restart they kick VBP (up to +84 mV) and VCTRL (down to -37 mV), and the first ten periods run up to 3.5 % slow. At ss, 1.08 V, -20 C the edge times of a 30 ns gate differ by 0.52 LSB between idle times of 35 ns, 1 us and DC (0.11 LSB at tt, 0.30 LSB at ff). Row 6 still held, with a single-gate INL of -0.30 LSB.
     - low
     - None in this release. The reviewer's stack with the sources at the rails and the switches next to the inverter cut the difference to 0.035 LSB, but it runs at 1.30 GHz at the same VCTRL, and it puts the switch next to the inverter, the order that the plan's trial found to follow VDD (41 % against 9 %). The tot bench must start its gates from a long park (the operating point) as well as after short ones.
     - The tot testbench starts its long gate and its sweep from the operating point and three of its four check gates after about 0.75 ns of park, and holds row tot_checks at tt, ss and ff (``doc/tot.md``). The ss, 1.08 V, -20 C point and a park of 1 us are not run, so the shift that B3 saw is not measured.
     - open

Review of the sizing tool's plan
--------------------------------

The plan's sections on the tool (fit, delay models, null, search, noise, inputs and budgets), its step rule and its CI budget were reviewed after the block was signed off on rows 1, 2, 3 and 5, by one reviewer with only the requirements and the plan, with ngspice runs on a stand-in ring of the block's sizes (schematic stages, replica bias, no counter). The rows keep the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 15
     - The search screened supply change and reach with the starved-ring form f = Id/(N ln2 Ctot VDD). Its 1/VDD factor falls 20 % over 1.08 to 1.32 V while the sources' current rises at most 7 %, so it predicts about -14 % for every grid point where the block measures +7.43 %, and a reach ratio of 5.0 at 80 C against 1.37.
     - high
     - The plan now has the model screen only frequency and current and set the null's first bracket. Reach and supply change are to be screened in ngspice on schematic stages and then verified on extracted stage cells.
     - The model study prints the record's starved ring in every CI run (``doc/model_study.md``, section "Starved ring of the block's record"): on the run of commit b74d8ea the short-channel model gives -17.80 % over the supply range against +6.71 % on the study's extracted stages, and reach ratios of 5.437 and 8.881 against 1.378 and 1.469. The search's screening does not exist yet (pending row illtoc:size:record).
     - open
   * - 16
     - At ff, 1.32 V, -20 C and VCTRL 1.2 V the ring runs near 3 GHz, and halving a 10 ps step moves it 0.23 %, against the step rule's 0.1 %.
     - high
     - Levels where the ring runs above about 2 GHz keep 5 ps, and a bench's other levels take 10 ps only where the comparison at its slowest and fastest point holds.
     - The step comparison of the frequency testbenches (``doc/ci_time.md``, section "Step of the frequency testbenches"): the level at 1.2 V keeps 5 ps (-0.236 % at 10 ps at ff, 1.32 V, -20 C). The model comparison's plain rings, up to 8.4 GHz, run at 2 ps and check it at half and twice the step in every CI run (``doc/model_study.md``).
     - closed
   * - 17
     - The sizing line of the CI budget did not hold its verification: three candidates with two corrections each on the block deck take about 24 minutes on 2 cores, against 5.
     - high
     - The null and measure decks leave out counter bits 1 to 4, and the budget is the worst case in simulated ns.
     - The sizing search does not exist yet (pending rows illtoc:size:record and illtoc:size:temperature_null).
     - open
   * - 18
     - A comparison of the 31-period jitter from 200 periods can't catch a factor of 2: its spread is about 25 %.
     - medium
     - The second simulation of the accumulated jitter runs long enough for at least 50 independent 31-period windows, with its tolerance set from its measured spread.
     - The noise part does not exist yet (pending row illtoc:noise:accumulated).
     - open
   * - 19
     - A stalled ring at VCTRL 0.3 V and -20 C prints ``Error: measure ... out of interval``, which would abort the null sweep.
     - medium
     - Named measures may fail, and a stall comes back as a typed result with a bound.
     - The ngspice part's typed stall is tested in CI (``tests/ngspice.test``, ngspice-ring-stalled at VCTRL 0.3 V and -20 C). The null part, which must report the drift at both ends when it refuses a candidate, does not exist yet (pending row illtoc:size:temperature_null).
     - open
