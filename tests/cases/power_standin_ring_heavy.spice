* ring_timebase stand-in: the known ring with VDDA at 150 uA parked and 250 uA with GATE high, and VDD at 30 and 40 uA; power.sp must print ring_bias_ua 250, rest_ua 40, idd_ua 290, parked_ring_bias_ua 150 and parked_rest_ua 30
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
ibias VDDA VSS 150u
bbias VDDA VSS i = v(GATE) > 0.6 ? 100u : 0
rrest VDD VSS 40k
brest VDD VSS i = v(GATE) > 0.6 ? 10u : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
