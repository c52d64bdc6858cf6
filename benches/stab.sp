* pipcasc: two-port stability at the quiescent point without drive
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

* PORTS
* port 1 at the carrier input, port 2 in place of the load
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
sp lin 901 1e9 10e9
set wr_singlescale
set wr_vecnames
wrdata stab.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
