* tspc_toggle stand-in: a cell held in its reset state, with Q at VSS and QB at VDD whatever the clock does; tspc.sp must fail every run and report 0
.subckt tspc_toggle CK RESET_B Q QB VDD VSS
bq Q VSS v = 0
bqb QB VSS v = v(VDD, VSS)
.ends tspc_toggle
