* ring_timebase stand-in: R0 runs at 1.002 GHz at VCTRL 0.3 V and 1.1 GHz per volt faster above; tune.sp must print f_low_ghz 1.002 as measured and no f_trim_ghz, and run no search
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (1.002 + 1.1 * (v(VCTRL) - 0.3)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
