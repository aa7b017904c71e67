* tspc_toggle stand-in: ideal toggle flop whose Q rises 0.31 V in the reset window and whose QB rises 0.1 V in the pulse window; tspc_hold.sp must report droop_v 0.31 and toggled 1
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
abridge [CK RESET_B] [clock reset_b] bridge_in
ainvert reset_b reset invert
apull one pull
aflop one clock null reset state state_b toggle
abridge_out [state state_b] [q_level s_level] bridge_out
vq_droop q_droop VSS pwl(0 0 40u 0 41u 0.31 50u 0.31 51u 0)
vqb_droop qb_droop VSS pwl(0 0 140u 0 141u 0.1 150u 0.1 151u 0)
bq Q VSS v = v(q_level) * v(VDD, VSS) + v(q_droop, VSS)
bqb QB VSS v = v(s_level) * v(VDD, VSS) + v(qb_droop, VSS)
bs S VSS v = v(s_level) * v(VDD, VSS)
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model pull d_pullup
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends tspc_toggle
