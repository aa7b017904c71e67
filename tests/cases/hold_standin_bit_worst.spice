* ring_timebase stand-in: the no-change case with Q1 rising to 0.3 V in the first window and Q3 falling to 1 V in the second, and S falling to 1.1 V in the first and rising to 0.15 V in the second; hold.sp must print code_changes 0, bit_droop_v 0.3 and stored_droop_v 0.15
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
xbit0 Q0 VSS hold_bit
vq1 Q1 VSS pwl(0 0 50u 0 51u 0.3 52u 0 100.003u 0 100.00305u 1.2)
vq2 Q2 VSS pwl(0 1.2 1n 1.2 1.05n 0)
vq3 Q3 VSS pwl(0 0 100.0095u 0 100.00955u 1.2 150u 1.2 151u 1 152u 1.2)
vq4 Q4 VSS 0
.ends ring_timebase
.subckt hold_bit Q VSS
vs s VSS pwl(0 1.2 60u 1.2 61u 1.1 62u 1.2 100.002u 1.2 100.00205u 0 160u 0 161u 0.15 162u 0)
bq Q VSS v = 0.6 - 0.6 * tanh(50 * (v(s) - 0.6))
.ends hold_bit
