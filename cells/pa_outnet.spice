.subckt pa_outnet D RFOUT VDD VSS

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

.ends pa_outnet
