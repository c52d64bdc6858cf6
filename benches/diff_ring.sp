* pipcasc differential: ringing after kicks on the supply, the centre tap and both VC2, no drive
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include diff_board.inc

* SOURCES AND LOAD WITHOUT CARRIER
vrfp rfp_open vss 0
rsrcp rfp_open rfinp 50
vrfn rfn_open vss 0
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

* KICKS
* 0.5 ns charge pulses: die supply at 10 ns, centre tap at 40 ns, VC2 of half A at 70 ns and
* of half B at 120 ns. VC2 settles with about 9 ns at ss 105 C, so half B waits 50 ns, or
* the tail of half A's own kick would count as ringing after half B's. MIDA at 170 ns.
ikvdd 0 vdd pulse(0 20m 10n 100p 100p 300p 1)
ikct 0 xdut.xout.ct pulse(0 5m 40n 100p 100p 300p 1)
ikvc2a 0 xdut.xcorea.vc2 pulse(0 2m 70n 100p 100p 300p 1)
ikvc2b 0 xdut.xcoreb.vc2 pulse(0 2m 120n 100p 100p 300p 1)
ikmida 0 xdut.mida pulse(0 2m 170n 100p 100p 300p 1)

.control
set num_threads=1
save v(vsup) i(vsup) i(vpin) v(vdd) v(xdut.da) v(xdut.db) v(xdut.xout.ct) v(xdut.xcorea.vc2) v(xdut.xcoreb.vc2) v(xdut.mida) v(xdut.midb) v(rfout)
tran 1p 200n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(vsup) i(vsup) i(vpin) v(vdd) v(xdut.da) v(xdut.db) v(xdut.xout.ct) v(xdut.xcorea.vc2) v(xdut.xcoreb.vc2) v(xdut.mida) v(xdut.midb) v(rfout)
.endc
.end
