.subckt pa_driver G3 VB3 VC4 DRV VSS

* GATE SHUNT
* 125 ohm to the bypassed bias node: holds the gate near 0.5 V amplitude from 0 dBm
xrsh G3 VB3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.92

* COMMON SOURCE
* 24 um: about 1.5 mA quiescent from the mirror, class AB with 0.5 V of drive
xm3 n3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* CASCODE
* 110 um thick oxide: the drain rides about 1 V above the supply. At the current peaks M3
* goes into triode (0.2 V across it at ff 105 C), which limits the swing on the switch gate.
xm4 DRV VC4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127

.ends pa_driver
