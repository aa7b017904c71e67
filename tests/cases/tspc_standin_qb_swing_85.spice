* tspc_toggle stand-in: ideal toggle flop with a full swing on Q, whose QB only reaches 85 % of VDD; tspc.sp must fail every run and report 0
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
abridge [CK RESET_B] [clock reset_b] bridge_in
ainvert reset_b reset invert
apull one pull
aflop one clock null reset state state_b toggle
abridge_out [state state_b] [q_level qb_level] bridge_out
bq Q VSS v = v(q_level) * v(VDD, VSS)
bqb QB VSS v = 0.85 * v(qb_level) * v(VDD, VSS)
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model pull d_pullup
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends tspc_toggle
