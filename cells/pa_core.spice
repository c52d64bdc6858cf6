.include pa_switch.spice
.include pa_driver.spice
.include pa_bias.spice

.subckt pa_core VDD VSS PD IBIAS G3 DRV D G1 MID
xswitch D G1 MID VC2 VSS pa_switch
xdriver G3 VB3 VC4 DRV VSS pa_driver
xbias VDD VSS PD IBIAS DRV G1 VB3 VC2 VC4 pa_bias
.ends pa_core
