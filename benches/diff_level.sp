* pipcasc differential: output power at one mode code, held from the start, after PD is released
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_diff_top.spice
.include $ROOT/cells/pa_diff_outnet.spice
.include $ROOT/cells/pa_diff_midnet.spice
.include $ROOT/benches/diff_board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available from 50 ohm on each side, in antiphase, returned to die VSS as an on-chip
* pre-driver would be
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns, 200 ps edges behind 1 kohm
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcorea.vc2)
alterparam mode1=$MODE1
alterparam mode0=$MODE0
reset
tran 1p $STOP 0 5p
wrdata level_$MODE1$MODE0.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcorea.vc2)
.endc
.end
