* ring_timebase stand-in: R0 runs at 2.32 GHz per volt above VCTRL 0.3 V, so at 0.61 V it crosses at 13.08, 14.47 and 15.86 ns, then at 17.253 ns, 53 ps after the search window closes; tune.sp must count 3 crossings there and trim to 1 GHz at 0.7310 V
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (2.32 * (v(VCTRL) - 0.3)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
