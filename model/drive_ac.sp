* pipcasc model: carrier to switch gate at the quiescent point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_top.spice
.include $ROOT/benches/board.inc

* SOURCE AND LOAD
vrf rf_open 0 dc 0 ac 1
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
ac lin 61 2.3e9 2.6e9
wrdata drive_ac.dat v(xdut.g1)
.endc
.end
