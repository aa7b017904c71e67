* ring_timebase stand-in: R0 crosses at 4.0, 4.98, 5.96 and 6.94 ns in the window (0.98 ns apart, 2.94 ns in all) and stays low from 7.4 ns; freq.sp must print no figure, because the crossings cover less than 3 ns
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vrun RUN VSS pulse(0 1.2 3.01n 20p 20p 0.47n 0.98n)
bring R0 VSS v = time < 7.4n ? v(RUN) : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
