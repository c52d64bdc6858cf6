* SUPPLY BOND
* vpin reads the IP's own supply pin, apart from the reference current
vsup vsup 0 {vdd}
vpin vsup sup_pin 0
lbond sup_pin vdd_bond 1n
rbond vdd_bond vdd 0.1

* GROUND BOND
* parallel bonds from die ground to the board, where the source and load return
lgnd vss gnd_bond 0.2n
rgnd gnd_bond 0 0.05

* REFERENCE
* signoff writes a corner's params after the deck, so a corner can set iref (0 leaves the pin open)
.param iref=50u
ibias vsup ibias {iref}

xdut rfin rfout vdd vss pd ibias pa_top
