.subckt bad CT CB RA RB VSS
X0 CT CB sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 RA RB VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 CT CB 1e-15
.ends bad
