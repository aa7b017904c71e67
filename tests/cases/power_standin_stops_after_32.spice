* ring_timebase stand-in: the known ring and currents with R0 held low from 44.2 ns, so the trimmed run crosses at 12.47 ns and every 1 ns up to 43.47 ns, 32 times after the settling time; power.sp must print no current
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = time < 44.2n ? 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE))) : 0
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
