* ring_timebase stand-in: R0 runs at 0.998 GHz at VCTRL 0.3 V and 1.2 GHz per volt faster above, and 0.6 % faster from 12 ns, so 1.004 GHz at 0.3 V in the search windows; tune.sp must print f_low_ghz below 1 and no f_trim_ghz, because every search level stays above 1 GHz
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * ((0.998 + 1.2 * (v(VCTRL) - 0.3)) * (time < 12n ? 1 : 1.006)) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
