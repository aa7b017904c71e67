* ring_timebase stand-in: crossings 2.2 ns apart at 3.15, 5.35, 7.55 and 9.75 ns, the first 50 ps before the window opens at 3.2 ns; freq.sp must report no oscillation with 2 crossings and print no figure
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vring R0 VSS pulse(0 1.2 3.14n 20p 20p 1.08n 2.2n)
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
