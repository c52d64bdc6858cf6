* pipcasc model: the differential stage on transistors at one frequency of the band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The configuration lists either of the next two cells. ngspice keeps the first definition
* of a subcircuit and ignores the other with a warning, so the configured one is used.
.include $ROOT/cells/pa_diff_outnet.spice
.include $ROOT/cells/pa_diff_midnet.spice
.include $ROOT/cells/pa_diff_top.spice
.include $ROOT/benches/diff_board.inc
* the frequency of this run, written into its folder by the bench
.include band_freq.spice

* CARRIER AND LOAD
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin)
* from the operating point for 80 ns, as the pout bench
tran 1p 80n 0 5p
wrdata band.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
