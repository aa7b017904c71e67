* ring_timebase stand-in: R0 and CK run at 2.5 GHz per volt above VCTRL 0.3 V while GATE is high, rising a quarter period after the start and every period after, and the code steps 0.3 of a period after each rising edge; tot.sp must trim to 1 GHz at 0.7 V and print an LSB of 1000 ps, INL and DNL of 0, a first edge of 0.25 periods, both latencies 300 ps and no stop errors or check misses
.subckt ring_timebase VDD VDDA VSS VCTRL GATE RESET_B Q0 Q1 Q2 Q3 Q4
bphase VSS PHASE i = v(GATE) > 0.6 ? 1e-3 * max(2.5 * (v(VCTRL) - 0.3), 0) : (v(RESET_B) < 0.6 ? -1e-2 * v(PHASE) : 0)
cphase PHASE VSS 1p
rphase PHASE VSS 1e12
bring R0 VSS v = 0.6 - 0.6 * tanh(8 * cos(2 * pi * v(PHASE)))
bck CK VSS v = v(R0)
bcount COUNT VSS v = floor(v(PHASE) + 0.45)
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
