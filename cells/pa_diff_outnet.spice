.subckt pa_diff_outnet DA DB G1A G1B RFOUT RFGND VDD VSS k12=-0.1

* BALUN
xbal DA DB ct RFOUT RFGND balun k12={k12}

* SECONDARY TUNING
* 1.4 pF from RFOUT to the secondary's cold end, so the load current stays off die VSS
xcs RFOUT RFGND sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* CENTRE TAP
* The even harmonics of the drains are common mode and reach the tap through each half's
* L1 (1 - k12). A tap held at ground leaves that inductance against the drain's 1.4 pF,
* which resonates just below 2 f0. The feed coil and the tap capacitor set each half's
* common-mode path near series resonance at 2 f0 instead, which holds the drains' 2 f0 low.
xlt ct VDD coil l=0.2n ; short, because the output stages' DC crosses its 0.31 ohm
xct1 ct VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8 ; 2.7 pF with xct2
xct2 ct VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8

* DIFFERENTIAL 2 F0 TRAP
* The interwinding capacitance sits at SOUT on half A's side and at the cold end on half B's,
* so part of the drains' common-mode 2 f0 turns differential and reaches RFOUT. 8 nH and
* 147 fF across the drains are series resonant near 2 f0 and short it, and at the carrier
* they add 0.2 pF of tuning across the drains. A larger MIM with a shorter coil traps as well
* but loads the carrier more, which cost PAE once M2 was redrawn with less drain capacitance.
xldm DA ndm coil l=8n
xcdm ndm DB sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* TAP FEED DECOUPLING
* 9 pF at the feed's supply end
xcv1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* THIRD HARMONIC TRAP
* 1.6 nH and 0.3 pF in series short RFOUT to the cold end at 3 f0
xltrap RFOUT ntrap coil l=1.6n
xctrap ntrap RFGND sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* STABILITY FEEDBACK
* each half as in the single-ended stage: 3 k from the drain to the switch gate, DC-blocked
* by 2 pF
xrfba DA nfba VSS sky130_fd_pr__res_high_po w=1.41 l=12.1
xcfba1 nfba G1A sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfba2 nfba G1A sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrfbb DB nfbb VSS sky130_fd_pr__res_high_po w=1.41 l=12.1
xcfbb1 nfbb G1B sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfbb2 nfbb G1B sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends pa_diff_outnet
