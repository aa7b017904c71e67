* ring_timebase stand-in: a 1 GHz ring with its R0 line cut short; freq.sp must end in an ngspice error and print no figure
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vrun RUN VSS pulse(0 1.2 0.49n 20p 20p 0.48n 1n)
bring R0 VSS v = v(RUN) * (time <
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
