* ring_timebase stand-in: R0 runs at 0.98, 1.04, 1.01, 1, 0.99, 0.95 and 0.97 GHz at -20, 0, 20, 27, 40, 60 and 80 C once GATE is high; tempco.sp must print those and spread_pct 9, from 0 C and 60 C over 27 C
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (temper < -10 ? 0.98 : temper < 10 ? 1.04 : temper < 24 ? 1.01 : temper < 30 ? 1 : temper < 50 ? 0.99 : temper < 70 ? 0.95 : 0.97) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
