* pipcasc: wake from power-down with the carrier present
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available from 50 ohm
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns, 200 ps edges behind 1 kohm
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
save v(rfout) v(vsup) i(vsup) i(vpin)
tran 1p 270n 0 5p
set wr_singlescale
set wr_vecnames
wrdata func.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
