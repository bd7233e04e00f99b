* mim_no_cload: bench load whose header lost its cload parameter
.subckt verdrop_cload TOP BOT
.param unit_side = {sqrt(cload/(2*sw_cap_mim_ca)) - sw_cap_mim_dw*1e6}
XU0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XU1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
.ends
