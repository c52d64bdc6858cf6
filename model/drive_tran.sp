* pipcasc model: the driver into the switch gate, from power-down
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_top.spice
.include $ROOT/benches/board.inc
.param mode1=$MODE1 mode0=$MODE0

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns; the run lasts 270 ns at code 11, as func, and 400 ns at the low codes,
* as the level bench, because VB3 settles more slowly there
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1) @l.xdut.xout.xlf.l1[i] @l.xdut.xld.l1[i]
tran 1p $STOP 0 5p
wrdata drive_tran.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1) @l.xdut.xout.xlf.l1[i] @l.xdut.xld.l1[i]
.endc
.end
