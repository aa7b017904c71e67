* ring_timebase stand-in: R0 runs at 0.98, 1.06, 1, 0.94 and 1.02 GHz at VDD 1.08, 1.14, 1.2, 1.26 and 1.32 V once GATE is high; supply.sp must print those, change_pct 12 from 1.14 and 1.26 V over 1.2 V, and end_to_end_pct 4
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (v(VDD) < 1.11 ? 0.98 : v(VDD) < 1.17 ? 1.06 : v(VDD) < 1.23 ? 1 : v(VDD) < 1.29 ? 0.94 : 1.02) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
