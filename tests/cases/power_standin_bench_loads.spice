* ring_timebase stand-in: the known ring and currents with Q0 to Q4 held at 0.6 V by ideal sources, so every load inverter of the bench conducts from VBENCH to VSS (about 68 uA in all at tt); power.sp must still print ring_bias_ua 100, rest_ua 120, idd_ua 220, parked_ring_bias_ua 40 and parked_rest_ua 60
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : 0
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
ibias VDDA VSS 40u
bbias VDDA VSS i = v(GATE) > 0.6 ? 60u : 0
rrest VDD VSS 20k
brest VDD VSS i = v(GATE) > 0.6 ? 60u : 0
vq0 Q0 VSS 0.6
vq1 Q1 VSS 0.6
vq2 Q2 VSS 0.6
vq3 Q3 VSS 0.6
vq4 Q4 VSS 0.6
.ends ring_timebase
