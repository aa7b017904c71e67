* ring_timebase stand-in: R0 runs at 2.5 GHz per volt above VCTRL 0.3 V, less 6 MHz below 0.7 V and plus 4 MHz from 0.7 V, so it jumps from 0.994 to 1.004 GHz; tune.sp must keep the fourth search level, 1.0056 GHz at 0.7006 V, over those at 0.61, 0.7031, 0.6986 and 0.6997 V
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (2.5 * (v(VCTRL) - 0.3) + (v(VCTRL) < 0.7 ? -0.006 : 0.004)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
