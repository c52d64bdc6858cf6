* pipcasc differential: DC power, output power and harmonics at 2.44 GHz
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include diff_board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available from 50 ohm on each side, in antiphase, returned to die VSS as an on-chip
* pre-driver would be
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
rload rfout 0 50

* THRESHOLD FINGER
* One M1 finger on its own ideal bias, apart from the IP, whose vth is the corner's threshold
* for the switch turn-on. 50 mV on the drain keeps it in the linear region.
vvthd vthd 0 0.05
vvthg vthg 0 0.7
xvth vthd vthg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.854 as=0.854 pd=5.5416 ps=5.5416

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1a) v(xdut.xcorea.switch_bias) v(xdut.da) v(xdut.g1b) v(xdut.xcoreb.switch_bias) v(xdut.db)
+ @m.xvth.msky130_fd_pr__nfet_01v8[vth]
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pdc.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1a) v(xdut.xcorea.switch_bias) v(xdut.da) v(xdut.g1b) v(xdut.xcoreb.switch_bias) v(xdut.db)
+ @m.xvth.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
