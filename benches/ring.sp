* pipcasc: ringing after kicks on the supply and the cascode gates, no drive
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

* SOURCE AND LOAD WITHOUT CARRIER
vrf rf_open 0 0
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

* KICKS
* 0.5 ns charge pulses: die supply at 10 ns, VC4 at 50 ns, VC2 at 90 ns, MID at 130 ns
ikvdd 0 vdd pulse(0 20m 10n 100p 100p 300p 1)
ikvc4 0 xdut.xcore.vc4 pulse(0 0.2m 50n 100p 100p 300p 1)
ikvc2 0 xdut.xcore.vc2 pulse(0 2m 90n 100p 100p 300p 1)
ikmid 0 xdut.mid pulse(0 2m 130n 100p 100p 300p 1)

.control
set num_threads=1
save v(vsup) i(vsup) i(vpin) v(vdd) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.mid) v(rfout)
tran 1p 160n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(vsup) i(vsup) i(vpin) v(vdd) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.mid) v(rfout)
.endc
.end
