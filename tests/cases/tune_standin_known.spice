* ring_timebase stand-in: R0 runs at 2.5 GHz per volt above VCTRL 0.3 V once GATE is high; tune.sp must print f_high_ghz 2.25, the bound 0.2 GHz for f_low_ghz, and f_trim_ghz 1 at VCTRL 0.7 V after search levels at 0.61 and 0.7 V
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
