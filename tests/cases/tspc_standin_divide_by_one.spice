* tspc_toggle stand-in: Q follows CK and QB is its inverse, so both cross mid-rail twice per clock period; tspc.sp must fail every run and report 0
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
abridge [CK] [clock] bridge_in
abridge_out [clock] [q_level] bridge_out
bq Q VSS v = v(q_level) * v(VDD, VSS)
bqb QB VSS v = (1 - v(q_level)) * v(VDD, VSS)
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.ends tspc_toggle
