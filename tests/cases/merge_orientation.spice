* The first finger is drawn with source and drain exchanged, the last one has two fingers
.subckt turned D G S B
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.2 as=0.6 ps=2.4 w=2 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.2 as=0.6 ps=2.4 w=2 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=0.8 pd=3.0 as=0.6 ps=2.4 w=4 l=0.15 nf=2
Cw0 D S 1e-15
.ends turned
