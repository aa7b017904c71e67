* ring_timebase stand-in: a counter that stays at 0 through the gate; hold.sp must print code_changes 0, code_after_reset 0 and code_after_gate 0
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
xbit0 Q0 VSS hold_bit
vq1 Q1 VSS 0
vq2 Q2 VSS 0
vq3 Q3 VSS 0
vq4 Q4 VSS 0
.ends ring_timebase
.subckt hold_bit Q VSS
vs s VSS 1.2
bq Q VSS v = 0.6 - 0.6 * tanh(50 * (v(s) - 0.6))
.ends hold_bit
