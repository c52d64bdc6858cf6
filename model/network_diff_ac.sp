* pipcasc model: every passive at the two drains of the differential stage, alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The configuration lists either of the next two cells. ngspice keeps the first definition
* of a subcircuit and ignores the other with a warning, so the configured one is used.
.include $ROOT/cells/pa_diff_outnet.spice
.include $ROOT/cells/pa_diff_midnet.spice
.include $ROOT/cells/pa_diff_top.spice

* NETWORK WITH ITS ROUTING
* the die supply is an AC ground, RFOUT sees the 50 ohm load, and the secondary's cold end
* returns through its bond as in the bench fixture
vda da 0 dc 0 ac 1
vdb db 0 dc 0 ac 1 180
vga g1a 0 dc 0 ac 0
vgb g1b 0 dc 0 ac 0
vsup vdd 0 0
xout da db g1a g1b rfout rfgnd vdd 0 pa_diff_outnet
xroute 0 0 rfout rfgnd da db 0 0 0 0 0 pa_diff_route
lrfgnd rfgnd rfgnd_bond 1n
rrfgnd rfgnd_bond 0 0.1
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale

* FROM THE DRAINS
* The odd harmonics of one half are differential and the even ones common mode. The grid
* reaches the 16th harmonic of 2.48 GHz.
ac lin 1600 25e6 40e9
wrdata network_drain_odd.dat i(vda) v(rfout)
alter vdb acphase = 0
ac lin 1600 25e6 40e9
wrdata network_drain_even.dat i(vda) v(rfout)

* FROM THE SWITCH GATES
alter vda acmag = 0
alter vdb acmag = 0
alter vga acmag = 1
alter vgb acmag = 1
alter vgb acphase = 180
ac lin 1600 25e6 40e9
wrdata network_gate_odd.dat i(vda) v(rfout)
alter vgb acphase = 0
ac lin 1600 25e6 40e9
wrdata network_gate_even.dat i(vda) v(rfout)

* FEED RESISTANCE OF ONE HALF
* both halves draw through the shared tap
alter vga acmag = 0
alter vgb acmag = 0
alter vda dc = 0.1
alter vdb dc = 0.1
op
let feed = 0.1/(-i(vda))
echo "feed_ohm $&feed" > feed.txt
.endc
.end
