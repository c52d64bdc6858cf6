* pipcasc: DC power from every supply at 2.44 GHz
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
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
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1) v(xdut.xcore.switch_bias) v(xdut.d) @m.xvth.msky130_fd_pr__nfet_01v8[vth]
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pdc.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.g1) v(xdut.xcore.switch_bias) v(xdut.d) @m.xvth.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
