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

* MODE CODE
* Both pins high behind 1 kohm (code 11, full power) unless a bench sets mode1 or mode0 to 0.
* From step1, step2, step3 and step4 the code goes 10, 01, 00 and back to the set code, with
* 200 ps edges. The steps default to beyond any run. mode_r = 1e12 leaves both pins open.
.param mode1=1 mode0=1 step1=1 step2=2 step3=3 step4=4 mode_r=1k
vmode1 mode1_open 0 pwl(0 {1.8*mode1} {step2} {1.8*mode1} {step2+0.2n} 0 {step4} 0
+ {step4+0.2n} {1.8*mode1})
rmode1 mode1_open mode1 {mode_r}
vmode0 mode0_open 0 pwl(0 {1.8*mode0} {step1} {1.8*mode0} {step1+0.2n} 0 {step2} 0
+ {step2+0.2n} 1.8 {step3} 1.8 {step3+0.2n} 0 {step4} 0 {step4+0.2n} {1.8*mode0})
rmode0 mode0_open mode0 {mode_r}

xdut rfin rfout vdd vss pd mode1 mode0 ibias pa_top
