* pipcasc differential: loss budget at 2.44 GHz
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include ../benches/diff_board.inc

.param freq=2.44e9

* CARRIER AND LOAD
* 0 dBm available on each side in antiphase, returned to die VSS, as in the diff_pdc bench
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

* M1 THRESHOLD
* one finger of M1 on its own bias, as in the single-ended budget bench
vthr_gate thr_g 0 0.6
vthr_drain thr_d 0 0.05
xthr thr_d thr_g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Every current at DA, DB, MIDA and MIDB outside the cores is saved, so that each half's
* power into its D pin less that out of its MID pin follows by KCL. Each core's own VSS
* (vssa, vssb) is saved because the strap between the cores carries the carrier return.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(vdd) v(vss) i(lgnd) i(lrfgnd)
+ v(rfinp) i(vrfp) v(rfinn) i(vrfn)
+ v(xdut.da) v(xdut.mida) v(xdut.g1a) v(xdut.vssa)
+ v(xdut.db) v(xdut.midb) v(xdut.g1b) v(xdut.vssb)
+ i(l.xdut.xout.xbal.lpa) i(l.xdut.xout.xbal.lpb) i(l.xdut.xout.xbal.ls)
+ @c.xdut.xout.xbal.cwa[i] @c.xdut.xout.xbal.cwb[i]
+ i(l.xdut.xout.xlt.l1) i(l.xdut.xout.xldm.l1) i(l.xdut.xout.xltrap.l1)
+ i(l.xdut.xmid.xlmid.l1) @c.xdut.xmid.cmida[i] @c.xdut.xmid.cmidb[i]
+ @c.xdut.xroute.cda[i] @c.xdut.xroute.cdb[i]
+ @r.xdut.xout.xrfba.rhead[i] @c.xdut.xout.xrfba.xc0.c0[i]
+ @r.xdut.xout.xrfbb.rhead[i] @c.xdut.xout.xrfbb.xc0.c0[i]
+ i(l.xdut.xlda.l1) i(l.xdut.xldb.l1) @r.xdut.xrda.rhead[i] @r.xdut.xrdb.rhead[i]
+ i(l.xdut.xlina.l1) i(l.xdut.xlinb.l1)
+ @r.xdut.xrdamp1.rhead[i] @r.xdut.xrdamp2.rhead[i] @r.xdut.xrdamp3.rhead[i]
+ i(l.xdut.lvssa) i(l.xdut.lvssb)

tran 1p 100n 60n 5p
wrdata diff_budget.dat v(rfout) v(vsup) i(vsup) i(vpin) v(vdd) v(vss) i(lgnd) i(lrfgnd)
+ v(rfinp) i(vrfp) v(rfinn) i(vrfn)
+ v(xdut.da) v(xdut.mida) v(xdut.g1a) v(xdut.vssa)
+ v(xdut.db) v(xdut.midb) v(xdut.g1b) v(xdut.vssb)
+ i(l.xdut.xout.xbal.lpa) i(l.xdut.xout.xbal.lpb) i(l.xdut.xout.xbal.ls)
+ @c.xdut.xout.xbal.cwa[i] @c.xdut.xout.xbal.cwb[i]
+ i(l.xdut.xout.xlt.l1) i(l.xdut.xout.xldm.l1) i(l.xdut.xout.xltrap.l1)
+ i(l.xdut.xmid.xlmid.l1) @c.xdut.xmid.cmida[i] @c.xdut.xmid.cmidb[i]
+ @c.xdut.xroute.cda[i] @c.xdut.xroute.cdb[i]
+ @r.xdut.xout.xrfba.rhead[i] @c.xdut.xout.xrfba.xc0.c0[i]
+ @r.xdut.xout.xrfbb.rhead[i] @c.xdut.xout.xrfbb.xc0.c0[i]
+ i(l.xdut.xlda.l1) i(l.xdut.xldb.l1) @r.xdut.xrda.rhead[i] @r.xdut.xrdb.rhead[i]
+ i(l.xdut.xlina.l1) i(l.xdut.xlinb.l1)
+ @r.xdut.xrdamp1.rhead[i] @r.xdut.xrdamp2.rhead[i] @r.xdut.xrdamp3.rhead[i]
+ i(l.xdut.lvssa) i(l.xdut.lvssb)

* ELEMENT VALUES
* as ngspice evaluated them
let r_lpa = @r.xdut.xout.xbal.rpa[resistance]
let r_lpb = @r.xdut.xout.xbal.rpb[resistance]
let r_ls = @r.xdut.xout.xbal.rs[resistance]
let r_lt = @r.xdut.xout.xlt.r1[resistance]
let r_ldm = @r.xdut.xout.xldm.r1[resistance]
let r_ltrap = @r.xdut.xout.xltrap.r1[resistance]
let r_lmid = @r.xdut.xmid.xlmid.r1[resistance]
let r_lda = @r.xdut.xlda.r1[resistance]
let r_ldb = @r.xdut.xldb.r1[resistance]
let r_lina = @r.xdut.xlina.r1[resistance]
let r_linb = @r.xdut.xlinb.r1[resistance]
let r_bond = @rbond[resistance]
let r_gnd = @rgnd[resistance]
let r_rfgnd = @rrfgnd[resistance]
let r_strapa = @r.xdut.rvssa[resistance]
let r_strapb = @r.xdut.rvssb[resistance]
echo "lpa $&r_lpa" > elements.txt
echo "lpb $&r_lpb" >> elements.txt
echo "ls $&r_ls" >> elements.txt
echo "lt $&r_lt" >> elements.txt
echo "ldm $&r_ldm" >> elements.txt
echo "ltrap $&r_ltrap" >> elements.txt
echo "lmid $&r_lmid" >> elements.txt
echo "lda $&r_lda" >> elements.txt
echo "ldb $&r_ldb" >> elements.txt
echo "lina $&r_lina" >> elements.txt
echo "linb $&r_linb" >> elements.txt
echo "bond $&r_bond" >> elements.txt
echo "gnd $&r_gnd" >> elements.txt
echo "rfgnd $&r_rfgnd" >> elements.txt
echo "strapa $&r_strapa" >> elements.txt
echo "strapb $&r_strapb" >> elements.txt
let vth_m1 = @m.xthr.msky130_fd_pr__nfet_01v8[vth]
echo "m1_vth $&vth_m1" >> elements.txt
.endc
.end
