* ring_timebase stand-in: the known ring of tot_standin_known.spice with Q4 inverted from 4.0 to 4.2 ns after every fall of GATE, inside the watch from 3.5 to 4.5 ns, while GATE is low; tot.sp must read every code right and flag every gate as changed, so its figures show 28 stop errors and 4 check misses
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
xbit4 STORED4 COUNT VSS tot_bit weight=16
bq4 FLIPPED4 VSS v = abs(v(STORED4) - (v(GATE) < 0.6 && v(SINCE) > 4 && v(SINCE) < 4.2 ? 1.2 : 0))
rq4 FLIPPED4 Q4 1k
cq4 Q4 VSS 10f
bsince VSS SINCE i = v(GATE) < 0.6 ? 1e-3 : -1e-1 * v(SINCE)
csince SINCE VSS 1p
rsince SINCE VSS 1e6
.ends ring_timebase
.subckt tot_bit Q COUNT VSS weight=1
braw RAW VSS v = 1.2 * (floor(v(COUNT) / weight + 0.01) - 2 * floor(v(COUNT) / (2 * weight) + 0.01))
rbit RAW Q 1k
cbit Q VSS 10f
.ends tot_bit
