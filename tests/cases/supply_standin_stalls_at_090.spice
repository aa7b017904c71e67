* ring_timebase stand-in: R0 runs at 1 GHz once GATE is high, except at VDD 1.08 V, where it stays parked; supply.sp must print four frequencies, no f_090_ghz, no change_pct and no end_to_end_pct, and say that a supply gave none
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * (v(VDD) < 1.11 ? 0 : 1) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
