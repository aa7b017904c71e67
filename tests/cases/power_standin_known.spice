* ring_timebase stand-in: R0 runs at 2.5 GHz per volt above VCTRL 0.3 V once GATE is high, so power.sp trims to 1 GHz at 0.7 V, where R0 crosses VDD/2 rising at 12.47 ns and every 1 ns after (GATE passes 0.6 V at 0.22 ns), and VDDA draws 40 uA and VDD 60 uA parked, each 60 uA more with GATE high; power.sp must print f_ghz 1, ring_bias_ua 100, rest_ua 120, idd_ua 220, parked_ring_bias_ua 40 and parked_rest_ua 60
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
ibias VDDA VSS 40u
bbias VDDA VSS i = v(GATE) > 0.6 ? 60u : 0
rrest VDD VSS 20k
brest VDD VSS i = v(GATE) > 0.6 ? 60u : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
