* pipcasc differential: mixed-mode stability at the quiescent point without drive
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include diff_board.inc

* PORTS
* the inputs referenced to die VSS, as the drive is, and RFOUT in place of the load
vp1 rfinp vss dc 0 ac 1 portnum 1 z0 50
vp2 rfinn vss dc 0 ac 1 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 1 portnum 3 z0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
sp lin 901 1e9 10e9
set wr_singlescale
set wr_vecnames
wrdata diff_stab.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
