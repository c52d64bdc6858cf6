.subckt pa_diff_top RFINP RFINN RFOUT RFGND VDD VSS PD MODE1 MODE0 IBIAS k12=-0.1

* CORES
* the drawn core twice, in antiphase, on either side of the balun
xcorea VDD vssa PD MODE1 MODE0 IBIAS G3A DRVA DA G1A MIDA pa_core
xcoreb VDD vssb PD MODE1 MODE0 IBIAS G3B DRVB DB G1B MIDB pa_core
xroute RFINP RFINN RFOUT RFGND DA DB DRVA DRVB G3A G3B VSS pa_diff_route

* VSS STRAP
* 0.12 nH and 0.15 ohm between the cores, the VSS pad at its middle
lvssa VSS vssa_strap 0.06n
rvssa vssa_strap vssa 0.075
lvssb VSS vssb_strap 0.06n
rvssb vssb_strap vssb 0.075

* INPUT MATCH
* as the single-ended stage, each side: 5 pF series, 2.55 nH and 0.17 pF to the M3 gate
xcina1 RFINP nina sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcina2 RFINP nina sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcina3 RFINP nina sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xlina nina G3A coil l=2.55n
xcpa G3A vssa sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcinb1 RFINN ninb sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcinb2 RFINN ninb sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xcinb3 RFINN ninb sky130_fd_pr__cap_mim_m3_1 w=28.75 l=28.75
xlinb ninb G3B coil l=2.55n
xcpb G3B vssb sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* DRIVER TANKS
* as the single-ended stage: 5.1 nH fed through 15 ohm and 40 pF
xlda DRVA dfeeda coil l=5.1n
xrda VDD dfeeda vssa sky130_fd_pr__res_high_po w=40 l=0.5
xcda1 dfeeda vssa pa_diff_bank
xcda2 dfeeda vssa pa_diff_bank
xldb DRVB dfeedb coil l=5.1n
xrdb VDD dfeedb vssb sky130_fd_pr__res_high_po w=40 l=0.5
xcdb1 dfeedb vssb pa_diff_bank
xcdb2 dfeedb vssb pa_diff_bank

* OUTPUT NETWORK
xout DA DB G1A G1B RFOUT RFGND VDD VSS pa_diff_outnet k12={k12}

* MID NETWORK
xmid MIDA MIDB VSS pa_diff_midnet

* DIE SUPPLY DECOUPLING
* 80 pF undamped
xcf1 VDD VSS pa_diff_bank
xcf2 VDD VSS pa_diff_bank
xcf3 VDD VSS pa_diff_bank
xcf4 VDD VSS pa_diff_bank

* SUPPLY DAMPING
* 2.4 ohm and 200 pF take the Q out of the bond-wire resonance. The carrier return never
* passes through this resistor.
xrdamp1 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xrdamp2 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xrdamp3 VDD ndamp VSS sky130_fd_pr__res_high_po w=80 l=0.5
xcdamp1 ndamp VSS pa_diff_bank
xcdamp2 ndamp VSS pa_diff_bank
xcdamp3 ndamp VSS pa_diff_bank
xcdamp4 ndamp VSS pa_diff_bank
xcdamp5 ndamp VSS pa_diff_bank
xcdamp6 ndamp VSS pa_diff_bank
xcdamp7 ndamp VSS pa_diff_bank
xcdamp8 ndamp VSS pa_diff_bank
xcdamp9 ndamp VSS pa_diff_bank
xcdamp10 ndamp VSS pa_diff_bank

.ends pa_diff_top

* ROUTING
* from the cores to the coils, the balun and the pads
.subckt pa_diff_route RFINP RFINN RFOUT RFGND DA DB DRVA DRVB G3A G3B VSS
crfinp RFINP VSS 80f
crfinn RFINN VSS 80f
crfout RFOUT VSS 80f
crfgnd RFGND VSS 80f
cda DA VSS 50f
cdb DB VSS 50f
cdrva DRVA VSS 20f
cdrvb DRVB VSS 20f
cg3a G3A VSS 15f
cg3b G3B VSS 15f
.ends pa_diff_route

* MIM BANK
* 20 pF as 11 units at the largest side the kit draws
.subckt pa_diff_bank A B
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends pa_diff_bank
