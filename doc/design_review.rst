Design review
=============

The plan (Illtoc architecture) was reviewed before any design work by reviewers who had only the requirements and the plan, and a second set of cases was raised later against the same plan. This table keeps each failing case, what the plan does about it and the test or run that covers it. A row is closed only when its test exists and runs in CI. Severity is the review's.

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
     - Topology study in ``doc/``, the block's supply bench (row supply_change), a tool test on the replica at 1.08 V. None of these exist yet.
     - open
   * - 2
     - Reach at ss, 1.08 V, 80 C. At VCTRL 1.2 V a trial ring gave 0.95 of its tt null frequency. The null moves with the source length (near 0.99, 0.57 and 0.51 V for L of 0.13, 0.5 and 1 um).
     - high
     - The search holds f(1.2 V, ss, 1.08 V, 80 C) over f(null, tt) at 1.25 or more, checked in ngspice.
     - The block's tune bench (rows reach_high, reach_trim) and a tool test on the verification step. Neither exists yet.
     - open
   * - 3
     - CI time. The planned bench counts needed about 3200 to 5400 core-seconds in the spec step against 22 minutes on 2 cores.
     - high
     - Two transients per tune point with a VCTRL staircase, tot transitions from one gate's edge times, hold parked at a coarse step, budget in simulated ns.
     - A timed ``signoff run`` of the block, recorded in ``doc/``. The cells alone take under a minute in this release.
     - open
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
     - Row tspc_hold: bench ``tspc_hold`` holds Q, QB and the stored node for 100 us after reset and after one toggle, at ss 1.08 V and ff 1.32 V, both at 80 C, on the extracted cell. The block's own hold bench is not built yet.
     - closed
   * - 6
     - Stop mid-edge. GATE falling during the tap's edge can pass a runt CK pulse, and Q0 can settle late or flip, an error of up to 2 LSB.
     - medium
     - Keepers make bit 0 regenerative, a stop-phase sweep proves it, and the stop is retimed to the tap if the sweep fails.
     - Row tot.stop_errors of the block's tot bench, not built yet.
     - open
   * - 7
     - The tool stops at VCTRL 0.3 V, because ngspice prints an error when a slow ring gives too few edges for a measure.
     - medium
     - Named measures may fail, a stalled ring returns a typed no-oscillation result with an upper bound, and the null brackets only where both temperatures oscillate.
     - Tool test at VCTRL 0.3 V and -20 C, not written yet (the ngspice driver is not built).
     - open
   * - 8
     - Current split. The kit's Liberty gives the four flops 48 to 71 uA at their summed clocks, against 30 uA in the first plan.
     - medium
     - Budget of 70 uA for the flops, 120 uA ring, 15 uA bias, 50 uA buffer and TSPC, 45 uA margin.
     - The block's power bench (row supply_current), not built yet.
     - open
   * - 9
     - The trim window is as wide as the step error. A 20 ps maximum step moved the frequency by 0.49 %.
     - medium
     - One maximum step of at most 5 ps for tool and benches, converged to 0.1 %, and the trim aims at 0.2 %.
     - Tool test that halving the step moves f by less than 0.1 %, not written yet. The tspc bench already uses a 5 ps maximum step.
     - open
   * - lead
     - The differential cell may stop oscillating at VCTRL 1.2 V at ff, 1.08 V, as the reference thesis reports above about three times its nominal current at low supply (chapter 5.2). Not shown by the review.
     - open lead
     - None yet. The differential ring is held on its schematic and is not drawn.
     - The differential ring's tune bench at that corner, not built yet.
     - open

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
     - The block's tot bench, not built yet. The rule stands in the reason of the pending row for stop_errors.
     - open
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
     - The block's tune bench and the timed CI run, not built yet. The rules stand in the reasons of the pending rows for reach_high, reach_low and source_shrunk.
     - open
