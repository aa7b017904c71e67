* ring_timebase stand-in: the known ring of tot_standin_known.spice with a counter that steps from 4 to 6; tot.sp must still finish, and its figures must show 5 stop errors (the sweep gates past the change to code 5 read 6) 2 check misses (the checks at codes 29 and 30 read one more) and 2 count misses (bits 0 and 1 each toggle other than once in one window of the long gate)
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : (v(RESET_B) < 0.6 ? -1e-2 * v(PHASE) : 0)
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
bck CK VSS v = v(R0)
bcount COUNT VSS v = floor(v(PHASE) + 0.45) + (v(PHASE) + 0.45 >= 5 ? 1 : 0)
xbit0 Q0 COUNT VSS tot_bit weight=1
xbit1 Q1 COUNT VSS tot_bit weight=2
xbit2 Q2 COUNT VSS tot_bit weight=4
xbit3 Q3 COUNT VSS tot_bit weight=8
xbit4 Q4 COUNT VSS tot_bit weight=16
.ends ring_timebase
.subckt tot_bit Q COUNT VSS weight=1
braw RAW VSS v = 1.2 * (floor(v(COUNT) / weight + 0.01) - 2 * floor(v(COUNT) / (2 * weight) + 0.01))
rbit RAW Q 1k
cbit Q VSS 10f
.ends tot_bit
