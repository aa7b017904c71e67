* ring_timebase stand-in: the known ring, with VDDA drawing 20 uA and VDD 30 uA, plus raised-cosine pulses of 2.4 and 1.2 mA peak from 50 to 150 ps after each rising crossing of R0, 120 and 60 fC a period; power.sp must print ring_bias_ua 140, rest_ua 90, idd_ua 230, parked_ring_bias_ua 20 and parked_rest_ua 30, where a window from 12.2 ns would read 0.7 % low and one half a period long or short 1.3 % high
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
bedge EDGE VSS v = 10 * (v(PHASE) - floor(v(PHASE)) - 0.3)
ibias VDDA VSS 20u
bbias VDDA VSS i = v(EDGE) > 0 && v(EDGE) < 1 ? 1.2m * (1 - cos(2 * pi * v(EDGE))) : 0
rrest VDD VSS 40k
brest VDD VSS i = v(EDGE) > 0 && v(EDGE) < 1 ? 0.6m * (1 - cos(2 * pi * v(EDGE))) : 0
rq0 Q0 VSS 1k
rq1 Q1 VSS 1k
rq2 Q2 VSS 1k
rq3 Q3 VSS 1k
rq4 Q4 VSS 1k
.ends ring_timebase
