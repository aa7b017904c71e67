* ring_timebase stand-in: R0 crosses at 4.0, 5.02, 6.04 and 7.06 ns in the window (1.02 ns apart, 3.06 ns in all) and stays low from 7.5 ns; freq.sp must print 1/1.02 ns, 0.980392 GHz, to 0.1 %
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vrun RUN VSS pulse(0 1.2 2.97n 20p 20p 0.49n 1.02n)
bring R0 VSS v = time < 7.5n ? v(RUN) : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
