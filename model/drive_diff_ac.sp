* pipcasc model: differential carrier to the switch gate of half A at the quiescent point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The configuration lists either of the next two cells. ngspice keeps the first definition
* of a subcircuit and ignores the other with a warning, so the configured one is used.
.include $ROOT/cells/pa_diff_outnet.spice
.include $ROOT/cells/pa_diff_midnet.spice
.include $ROOT/cells/pa_diff_top.spice
.include $ROOT/benches/diff_board.inc

* SOURCES AND LOAD
* in antiphase, returned to die VSS as the drive is
vrfp rfp_open vss dc 0 ac 1
rsrcp rfp_open rfinp 50
vrfn rfn_open vss dc 0 ac 1 180
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
ac lin 61 2.3e9 2.6e9
wrdata drive_ac.dat v(xdut.g1a)
.endc
.end
