* ring_timebase stand-in: R0 runs at 1 GHz and stays low from 5.2 ns, after crossings at 3.5 and 4.5 ns in the window; freq.sp must report no oscillation with 2 crossings and print no figure
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vrun RUN VSS pulse(0 1.2 0.49n 20p 20p 0.48n 1n)
bring R0 VSS v = time < 5.2n ? v(RUN) : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
