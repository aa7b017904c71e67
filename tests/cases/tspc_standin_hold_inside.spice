* tspc_toggle stand-in: toggle flop whose Q falls 0.29 V in the pulse window and whose S stops at 0.11 V after the pulse; tspc_hold.sp must report droop_v 0.29 and toggled 1
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
abridge [CK RESET_B] [clock reset_b] bridge_in
ainvert reset_b reset invert
apull one pull
aflop one clock null reset state state_b toggle
abridge_out [state state_b] [q_level s_level] bridge_out
vq_droop q_droop VSS pwl(0 0 160u 0 161u 0.29 170u 0.29 171u 0)
bq Q VSS v = v(q_level) * (v(VDD, VSS) - v(q_droop, VSS))
bqb QB VSS v = v(s_level) * v(VDD, VSS)
bs S VSS v = v(s_level) * v(VDD, VSS) + (1 - v(s_level)) * 0.11
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model pull d_pullup
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends tspc_toggle
