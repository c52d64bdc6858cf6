.subckt pa_outnet D G1 RFOUT VDD VSS

* FEED
* 4.4 nH finite feed, chosen in simulation at ss 105 C and 1.7 V
xlf D VDD coil l=4.4n

* SERIES NETWORK
* 1.57 nH and 6 pF, resonant below the carrier, so the drain load is slightly inductive
xlx D nx coil l=1.57n
xc0 nx nm sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* L-MATCH
* 0.68 pF and 2.0 nH raise 50 ohm to about 70 ohm at the drain, by hand calculation
xcm nm VSS sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xlm nm RFOUT coil l=2.0n

* STABILITY FEEDBACK
* 3 k from the drain to the switch gate, DC-blocked. The drawn M2 couples D to MID with
* about 0.26 pF, which with the gate-drain capacitance of M1 closes a positive loop through
* the driver tank, and K fell below 1 at ff -40 C. The resistive path feeds back the
* opposite phase.
xrfb D nfb VSS sky130_fd_pr__res_high_po w=1.41 l=12.1
xcfb nfb G1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends pa_outnet
