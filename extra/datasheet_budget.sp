* pipcasc: loss budget, drain waveforms and drain load at 2.44 GHz
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include ../benches/board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

* OUTPUT NETWORK ALONE
* A second copy, not connected to the amplifier, for the AC run of the drain load. Its drain
* sits at the supply, so no DC flows through the feed. The feed current is saved so that the
* series branch can be told from the feed.
vload_sup load_vdd 0 {vdd}
vload_drive load_d 0 dc {vdd} ac 1
rload_out load_out 0 50
xload load_d 0 load_out load_vdd 0 pa_outnet

* M1 THRESHOLD
* One finger of M1 (5 um at L 0.15) at 50 mV of drain. The model's threshold of this copy
* separates the switch's on and off intervals in the post script.
vthr_gate thr_g 0 0.6
vthr_drain thr_d 0 0.05
xthr thr_d thr_g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Every current at D outside the core is saved (both coils, the routing capacitor and the
* feedback resistor with its parasitic), and every current at MID outside it, so that the
* power into the core's D pin less that out of its MID pin can be found without probing the
* renumbered devices of the extraction.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(rf_open) v(rfin) i(vrf) v(vdd) v(vss) i(lgnd)
+ v(xdut.d) v(xdut.mid) v(xdut.g1)
+ i(l.xdut.xout.xlf.l1) i(l.xdut.xout.xlx.l1) i(l.xdut.xout.xlm.l1) i(l.xdut.xld.l1)
+ i(l.xdut.xlin.l1) @c.xdut.xroute.cd[i] @r.xdut.xout.xrfb.rhead[i] @c.xdut.xout.xrfb.xc0.c0[i]
+ i(l.xdut.xmid.xlmid.l1) @c.xdut.xmid.cmid[i]
+ @r.xdut.xrd.rhead[i] @r.xdut.xrdamp1.rhead[i] @r.xdut.xrdamp2.rhead[i]
+ @r.xdut.xrdamp3.rhead[i] v(load_d) i(vload_drive) i(l.xload.xlf.l1)

tran 1p 100n 60n 5p
wrdata budget.dat v(rfout) v(vsup) i(vsup) i(vpin) v(rf_open) v(rfin) i(vrf) v(vdd) v(vss)
+ i(lgnd) v(xdut.d) v(xdut.mid) v(xdut.g1)
+ i(l.xdut.xout.xlf.l1) i(l.xdut.xout.xlx.l1) i(l.xdut.xout.xlm.l1) i(l.xdut.xld.l1)
+ i(l.xdut.xlin.l1) @c.xdut.xroute.cd[i] @r.xdut.xout.xrfb.rhead[i] @c.xdut.xout.xrfb.xc0.c0[i]
+ i(l.xdut.xmid.xlmid.l1) @c.xdut.xmid.cmid[i]
+ @r.xdut.xrd.rhead[i] @r.xdut.xrdamp1.rhead[i] @r.xdut.xrdamp2.rhead[i]
+ @r.xdut.xrdamp3.rhead[i]

* ELEMENT VALUES
* as ngspice evaluated them, so that a changed coil model or bond is followed
let r_lf = @r.xdut.xout.xlf.r1[resistance]
let r_lx = @r.xdut.xout.xlx.r1[resistance]
let r_lm = @r.xdut.xout.xlm.r1[resistance]
let r_ld = @r.xdut.xld.r1[resistance]
let r_lin = @r.xdut.xlin.r1[resistance]
let r_lmid = @r.xdut.xmid.xlmid.r1[resistance]
let r_bond = @rbond[resistance]
let r_gnd = @rgnd[resistance]
echo "lf $&r_lf" > elements.txt
echo "lx $&r_lx" >> elements.txt
echo "lm $&r_lm" >> elements.txt
echo "ld $&r_ld" >> elements.txt
echo "lin $&r_lin" >> elements.txt
echo "lmid $&r_lmid" >> elements.txt
echo "bond $&r_bond" >> elements.txt
echo "gnd $&r_gnd" >> elements.txt
let vth_m1 = @m.xthr.msky130_fd_pr__nfet_01v8[vth]
echo "m1_vth $&vth_m1" >> elements.txt

ac lin 16 2.405e9 2.48e9
wrdata load.dat v(load_d) i(vload_drive) i(l.xload.xlf.l1)
.endc
.end
