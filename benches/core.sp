* pipcasc: quiescent output-stage current of pa_core alone
.include ../cells/pa_core.spice
.include ../cells/coil.spice

* SUPPLY AND GROUND BONDS
vsup vsup 0 {vdd}
lbond vsup vdd_bond 1n
rbond vdd_bond vdd 0.1
lgnd vss gnd_bond 0.2n
rgnd gnd_bond 0 0.05
ibias vsup ibias 50u

* LOADS
* The feed and driver coils of pa_top, the drain loaded with about 70 ohm at the carrier as
* the load network presents it, and the driver on its RC feed. With both tanks unloaded the
* core oscillates. vdrain reads the output-stage current.
vdrain vdd d_feed 0
xlfeed d_feed d coil l=4.4n
cload d d_load 10p
rload d_load 0 70
rdfeed vdd dfeed 15
cdfeed dfeed 0 40p
xldriver dfeed drv coil l=5.1n
* input match seen from G3: series 5 pF to the 50 ohm source
cin g3 rf_source 5p
rsource rf_source 0 50

* MODE CODE
* code 11 (full power), both pins high behind 1 kohm
vmode mode_open 0 1.8
rmode1 mode_open mode1 1k
rmode0 mode_open mode0 1k

xcore vdd vss pd mode1 mode0 ibias g3 drv d g1 mid pa_core

* POWER-DOWN
* released at 20 ns, 200 ps edges behind 1 kohm
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
save i(vdrain)
tran 10p 200n 0 20p
set wr_singlescale
set wr_vecnames
wrdata core.dat i(vdrain)
.endc
.end
