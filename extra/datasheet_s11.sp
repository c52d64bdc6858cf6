* pipcasc: input reflection at the quiescent point without drive
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include ../benches/board.inc

* PORTS
* port 1 at the carrier input, port 2 in place of the load
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

* 16 points 5 MHz apart hit 2.405, 2.44 and 2.48 GHz exactly
.control
set num_threads=1
sp lin 16 2.405e9 2.48e9
set wr_singlescale
set wr_vecnames
wrdata s11.dat S_1_1
.endc
.end
