* ring_timebase stand-in: the known ring and currents with R0 advanced by 0.2695 period, so at the trimmed 0.7 V it crosses at 12.2005 ns, 0.5 ps after the settling time ends, then every 1 ns; power.sp must count from 12.2005 ns to 44.2005 ns and print the known figures
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * (v(PHASE) + 0.2695)))
ibias VDDA VSS 40u
bbias VDDA VSS i = v(GATE) > 0.6 ? 60u : 0
rrest VDD VSS 20k
brest VDD VSS i = v(GATE) > 0.6 ? 60u : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
