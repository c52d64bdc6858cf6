* Fingers that agree in some of model, gate, bulk, length and finger width
.subckt keys D S G G2 B B2
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.15
X2 S G D B sky130_fd_pr__nfet_01v8 ad=0.7 pd=1.4 as=0.5 ps=1 w=5 l=0.15 m=1
X3 D G2 S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.15
X4 D G S B2 sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.15
X5 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.3
X6 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=0.6 as=0.42 ps=0.84 w=3 l=0.15
X7 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1.4 ps=2.8 w=10 l=0.15 nf=2
X8 D G S B sky130_fd_pr__pfet_01v8 ad=0.5 pd=1 as=0.7 ps=1.4 w=5 l=0.15
Cw0 D S 1e-15
.ends keys
