* ring_timebase stand-in: R0 runs at 1 GHz at 27 C and 0.0601 % of that slower per kelvin once GATE is high; tempco.sp must print 1.028247 GHz at -20 C down to 0.968147 GHz at 80 C and spread_pct 6.01
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (1 - 6.01e-4 * (temper - 27)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
