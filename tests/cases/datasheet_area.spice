.subckt known a b VSS
* two MIMs and one coil
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, an end-of-line comment
xc2 b VSS sky130_fd_pr__cap_mim_m3_1
+ w=20 l=5
xl1 a b coil l=1.5625n
xr1 a b VSS sky130_fd_pr__res_high_po w=1 l=2
.ends known
