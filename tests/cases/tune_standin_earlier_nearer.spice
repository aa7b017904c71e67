* ring_timebase stand-in: R0 runs at 3.3 GHz per volt above VCTRL 0.3 V up to 0.99 GHz at 0.6 V, then jumps to 1.003 GHz plus 3 GHz per volt away from 0.61 V, so no level comes within 0.2 % of 1 GHz; tune.sp must keep the first search level, 1.003 GHz at 0.61 V, over the four after it at 0.6091, 0.4545, 0.5338 and 0.6072 V
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (v(VCTRL) < 0.6 ? 3.3 * (v(VCTRL) - 0.3) : 1.003 + 3 * abs(v(VCTRL) - 0.61)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
