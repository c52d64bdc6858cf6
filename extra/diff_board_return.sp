* pipcasc differential: DC power, output power and harmonics at 2.44 GHz, drive returned at the board
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include ../benches/diff_board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available from 50 ohm on each side, in antiphase, both sources returned to the board's
* ground behind the ground bond
vrfp rfp_open 0 sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open 0 sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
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
