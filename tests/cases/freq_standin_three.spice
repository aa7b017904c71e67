* ring_timebase stand-in: three crossings 2.2 ns apart at 4.75, 6.95 and 9.15 ns, the last 50 ps before the window closes at 9.2 ns; freq.sp must print 1/2.2 ns, 0.454545 GHz, to 0.1 %
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vring R0 VSS pulse(0 1.2 2.54n 20p 20p 1.08n 2.2n)
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
