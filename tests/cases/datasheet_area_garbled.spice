.subckt garbled a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=1o l=10
.ends garbled
