* ring_timebase stand-in: R0 stays parked low at every VCTRL while VDDA and VDD draw the known currents; power.sp must find no trim and print no current
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vparked R0 VSS 0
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
