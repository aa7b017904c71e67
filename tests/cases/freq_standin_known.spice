* ring_timebase stand-in: R0 runs with a 1.25 ns period until 3 ns and a 0.95 ns period from 3.1 ns; freq.sp must print 1/0.95 ns, 1.052632 GHz, to 0.1 %
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vslow SLOW VSS pulse(0 1.2 0.2n 30p 30p 0.595n 1.25n)
vfast FAST VSS pulse(0 1.2 3.1n 30p 30p 0.445n 0.95n)
bring R0 VSS v = time < 3n ? v(SLOW) : v(FAST)
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
