* pipcasc model: every passive at the drain, alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_top.spice

* NETWORK WITH ITS ROUTING
* the die supply is an AC ground, RFOUT sees the 50 ohm load
vd d 0 dc 0 ac 1
vg g1 0 dc 0 ac 0
vsup vdd 0 0
xout d g1 rfout vdd 0 pa_outnet
xroute 0 rfout d 0 0 0 pa_route
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale

* FROM THE DRAIN
* The grid reaches the 16th harmonic of 2.48 GHz.
ac lin 1600 25e6 40e9
wrdata network_drain.dat i(vd) v(rfout)

* FROM THE SWITCH GATE
alter vd ac = 0
alter vg ac = 1
ac lin 1600 25e6 40e9
wrdata network_gate.dat i(vd) v(rfout)

* FEED RESISTANCE
alter vg ac = 0
alter vd dc = 0.1
op
let feed = 0.1/(-i(vd))
echo "feed_ohm $&feed" > feed.txt
.endc
.end
