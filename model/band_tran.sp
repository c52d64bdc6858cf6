* pipcasc model: the whole stage on transistors at the band edges and centre
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_top.spice
.include $ROOT/benches/board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin)

* as long as the pout bench runs

alterparam freq=2.405e9
reset
tran 1p 80n 0 5p
wrdata band_2405.dat v(rfout) v(vsup) i(vsup) i(vpin)
destroy all

alterparam freq=2.44e9
reset
tran 1p 80n 0 5p
wrdata band_2440.dat v(rfout) v(vsup) i(vsup) i(vpin)
destroy all

alterparam freq=2.48e9
reset
tran 1p 80n 0 5p
wrdata band_2480.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
