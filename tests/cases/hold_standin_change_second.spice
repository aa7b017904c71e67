* ring_timebase stand-in: the no-change case with Q4 rising at 150 us, in the second window; hold.sp must print code_changes 1, code_after_reset 0, code_after_gate 11 and bit_droop_v 1.2
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
xbit0 Q0 VSS hold_bit
vq1 Q1 VSS pwl(0 0 100.003u 0 100.00305u 1.2)
vq2 Q2 VSS pwl(0 1.2 1n 1.2 1.05n 0)
vq3 Q3 VSS pwl(0 0 100.0095u 0 100.00955u 1.2)
vq4 Q4 VSS pwl(0 0 150u 0 150.00005u 1.2)
.ends ring_timebase
.subckt hold_bit Q VSS
vs s VSS pwl(0 1.2 100.002u 1.2 100.00205u 0)
bq Q VSS v = 0.6 - 0.6 * tanh(50 * (v(s) - 0.6))
.ends hold_bit
