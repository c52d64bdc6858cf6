* SUPPLY BOND
* vpin reads the IP's own supply pin, apart from the reference current
vsup vsup 0 {vdd}
vpin vsup sup_pin 0
lbond sup_pin vdd_bond 1n
rbond vdd_bond vdd 0.1

* GROUND BOND
* parallel bonds from die ground to the board, where the load returns
lgnd vss gnd_bond 0.2n
rgnd gnd_bond 0 0.05

* BALUN COLD END
* one bond wire of its own, as the supply's, so the load current never crosses die VSS
.param rfgnd_l=1n rfgnd_r=0.1
lrfgnd rfgnd rfgnd_bond {rfgnd_l}
rrfgnd rfgnd_bond 0 {rfgnd_r}

* REFERENCE
* both cores' IBIAS pins are joined, and each mirror takes half
.param iref=100u
ibias vsup ibias {iref}

* MODE CODE
* both pins high behind 1 kohm (code 11, full power) unless a bench sets mode1 or mode0 to 0
.param mode1=1 mode0=1 mode_r=1k
vmode1 mode1_open 0 {1.8*mode1}
rmode1 mode1_open mode1 {mode_r}
vmode0 mode0_open 0 {1.8*mode0}
rmode0 mode0_open mode0 {mode_r}

* BALUN GEOMETRY
* coupling of the primary halves, -0.1 for the one-turn primary
.param balun_k12=-0.1

xdut rfinp rfinn rfout rfgnd vdd vss pd mode1 mode0 ibias pa_diff_top k12={balun_k12}
