* ring_timebase stand-in: the known ring with VDDA at 80 uA parked and 180.3 uA with GATE high, and VDD at 60 and 120 uA; power.sp must print ring_bias_ua 180.3, rest_ua 120 and idd_ua 300.3, 0.1 % over the sign-off limit of 300 uA
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
ibias VDDA VSS 80u
bbias VDDA VSS i = v(GATE) > 0.6 ? 100.3u : 0
rrest VDD VSS 20k
brest VDD VSS i = v(GATE) > 0.6 ? 60u : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
