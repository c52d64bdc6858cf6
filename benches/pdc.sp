* pipcasc: DC power from every supply at 2.44 GHz
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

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
save v(rfout) v(vsup) i(vsup) i(vpin)
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pdc.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
