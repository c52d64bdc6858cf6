.subckt pa_top RFIN RFOUT VDD VSS PD MODE1 MODE0 IBIAS

xcore VDD VSS PD MODE1 MODE0 IBIAS G3 DRV D G1 MID pa_core
xroute RFIN RFOUT D DRV G3 VSS pa_route

* INPUT MATCH
* series 5 pF blocks the bias, 2.55 nH and 0.17 pF with the M3 gate bring about 0.4 V of
* carrier amplitude onto the 125 ohm shunt (ff 105 C)
xcin RFIN nin sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9
xlin nin G3 coil l=2.55n
xcp G3 VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* DRIVER TANK
* 5.1 nH against Cc in series with the M1 gate, M4 drain and the extracted wiring, tuned
* between ss 105 C, where the drive is weakest, and slow transistors with low passives, which
* tune the tank above the band
xld DRV dfeed coil l=5.1n
* own RC feed: 15 ohm and 40 pF keep the driver current out of the output stage supply
xrd VDD dfeed VSS sky130_fd_pr__res_high_po w=40 l=0.5
xcd1 dfeed VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcd2 dfeed VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9

* OUTPUT NETWORK
* feed, series network, L-match and the drain-to-gate feedback, one cell so that the
* model can run every passive at the drain alone
xout D G1 RFOUT VDD VSS pa_outnet

* MID NETWORK
* coil and DC block from the cascode's middle node, outside the core
xmid MID VSS pa_midnet

* DIE SUPPLY DECOUPLING
* 80 pF undamped at the foot of Lf, which is the die supply: 0.8 ohm at 2.44 GHz, 71 pF at the low MIM corner
xcf1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcf2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcf3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcf4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9

* SUPPLY DAMPING
* 2.4 ohm and 200 pF across the die supply take the Q out of the bond-wire resonance
* near 400 MHz. The carrier return never passes through this resistor.
xrdamp1 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xrdamp2 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xrdamp3 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xcdamp1 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp2 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp3 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp4 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp5 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp6 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp7 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp8 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp9 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9
xcdamp10 ndamp VSS sky130_fd_pr__cap_mim_m3_1 w=99.9 l=99.9

.ends pa_top

* ROUTING
* from the core to the coils and the pads, outside the drawn core
.subckt pa_route RFIN RFOUT D DRV G3 VSS
crfin RFIN VSS 80f
crfout RFOUT VSS 80f
cd D VSS 50f
cdrv DRV VSS 20f
cg3 G3 VSS 15f
.ends pa_route
