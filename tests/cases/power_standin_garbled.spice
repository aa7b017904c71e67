* ring_timebase stand-in: the known ring and currents with the R0 line cut short; power.sp must end in an ngspice error or print problem lines, and no figure may be taken as good
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi *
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
