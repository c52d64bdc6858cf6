* pipcasc model: the differential stage's drivers into the switch gates, from power-down
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The configuration lists either of the next two cells. ngspice keeps the first definition
* of a subcircuit and ignores the other with a warning, so the configured one is used.
.include $ROOT/cells/pa_diff_outnet.spice
.include $ROOT/cells/pa_diff_midnet.spice
.include $ROOT/cells/pa_diff_top.spice
.include $ROOT/benches/diff_board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available on each side, in antiphase, returned to die VSS
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns; by 160 ns Pout, the gate bias and the tap current have settled at tt
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1a) @l.xdut.xout.xlt.l1[i] @l.xdut.xlda.l1[i] @l.xdut.xldb.l1[i]
tran 1p 160n 0 5p
wrdata drive_tran.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1a) @l.xdut.xout.xlt.l1[i] @l.xdut.xlda.l1[i] @l.xdut.xldb.l1[i]
.endc
.end
