* mim_no_subckt: unit lines without their .subckt header
XU0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XU1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
