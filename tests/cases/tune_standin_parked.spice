* ring_timebase stand-in: R0 stays parked low at every VCTRL; tune.sp must print no f_high_ghz, the bound 0.2 GHz for f_low_ghz and no f_trim_ghz, and run no search
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
vring R0 VSS 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
