.subckt pa_switch D G1 MID VC2 VSS

* THIN-OXIDE SWITCH
* 750 um in 150 fingers of 5 um: 1.5 ohm at ss 105 C, 1 pF of gate for the driver tank
xm1 MID G1 VSS VSS sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=793.5 ps=804.1

* THICK-OXIDE COMMON GATE
* 1600 um in 160 fingers of 10 um: wide enough that M2 does not saturate under the
* 50 mA peak at ss 105 C and 1.7 V, its drain capacitance is part of the shunt C
xm2 D VC2 MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=160 ad=232 as=234.9 pd=1646.4 ps=1667

.ends pa_switch
