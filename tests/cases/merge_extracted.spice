* Cut from a Magic extraction of a test cell (signoff extract), most wiring capacitors left out
* mtest, extracted by Magic
.subckt mtest VSS VDD GN SN GP SP GH DH SH CT CB RA RB
X0 CT CB sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 xpair_n GN SN VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 SN GN xpair_n VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 SN GN xpair_n VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X4 SP GP xpair_n VDD sky130_fd_pr__pfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X5 xpair_n GN SN VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 xpair_n GP SP VDD sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X7 RA RB VSS sky130_fd_pr__res_high_po_0p35 l=10
X8 DH GH SH VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X9 CT CB sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 SH GH DH VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
Cw0 CB CT 2.07617e-14
Cw4 CB VSS 7.29547e-15
Cw9 DH GH 3.8536e-16
Cw10 DH SH 9.8466e-16
Cw14 GN SN 6.7098e-16
Cw16 GN xpair_n 3.9379e-16
Cw17 GP SP 3.8002e-16
Cw20 GP xpair_n 2.109e-16
Cw25 SN xpair_n 3.3177e-15
Cw28 SP xpair_n 1.35853e-15
Cw29 VDD VSS 2.73498e-15
Cw31 VSS xpair_n 7.4363e-16
.ends mtest
