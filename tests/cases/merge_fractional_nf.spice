.subckt bad D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.15 nf=1.5
.ends bad
