* tspc_toggle stand-in: ideal toggle flop whose Q passes through a 62.7 ps RC, so its swing falls short of 10 % and 90 % of VDD from between 7.19 and 7.2 GHz up; tspc.sp must bisect to 7.125 GHz
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
abridge [CK RESET_B] [clock reset_b] bridge_in
ainvert reset_b reset invert
apull one pull
aflop one clock null reset state state_b toggle
abridge_out [state state_b] [q_level qb_level] bridge_out
bdrive q_drive VSS v = v(q_level) * v(VDD, VSS)
rslow q_drive q_slow 1k
cslow q_slow VSS 62.7f
bq Q VSS v = v(q_slow, VSS)
bqb QB VSS v = v(qb_level) * v(VDD, VSS)
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model pull d_pullup
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends tspc_toggle
