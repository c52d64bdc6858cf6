.subckt pa_outnet D G1 RFOUT VDD VSS

* FEED
* 4.4 nH finite feed, chosen in simulation at ss 105 C and 1.7 V and kept when the network
* was retuned for the MID coil and the redrawn M2
xlf D VDD coil l=4.4n

* SERIES NETWORK
* 1.57 nH and 14.5 pF, resonant below the carrier, so the drain load is slightly inductive
xlx D nx coil l=1.57n
xc0 nx nm sky130_fd_pr__cap_mim_m3_1 w=85 l=85

* MATCH AND HARMONIC FILTER
* The second harmonic is trapped at RFOUT, behind the series network, and not at nm. A trap at
* nm leaves only Lx from the drain to ground at 2 f0, which cost 0.6 dB at ss 105 C and 1.7 V.
xcm nm VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.49 pF
xlm nm RFOUT coil l=2.3n ; 2.6 nH at the carrier with xctank
xctank nm RFOUT sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 ; 0.22 pF, opens the series arm at 3 f0
xctrap RFOUT ntrap sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 ; 0.22 pF, 0.29 pF of shunt at the carrier
xltrap ntrap VSS coil l=4.75n ; shorts RFOUT at 2 f0 with xctrap

* STABILITY FEEDBACK
* 3 k from the drain to the switch gate, DC-blocked. The first drawn M2 coupled D to MID
* with about 0.26 pF (0.12 pF since its redraw), which with the gate-drain capacitance of M1 closes a positive loop through
* the driver tank, and K fell below 1 at ff -40 C. The resistive path feeds back the
* opposite phase.
xrfb D nfb VSS sky130_fd_pr__res_high_po w=1.41 l=12.1
xcfb nfb G1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends pa_outnet
