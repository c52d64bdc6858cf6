* M1 merged twice
.subckt pa_core VDD VSS G3 D G1 MID vc2
X2 D vc2 MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.175 as=1.45 pd=15.435 ps=10.29
X6 VSS G1 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.1875 as=0.825 pd=7.975 ps=5.33
X7 MID G1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.1875 as=0.825 pd=7.975 ps=5.33
.ends pa_core
