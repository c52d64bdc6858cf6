* pipcasc differential: harmonics at 2.44 GHz with the negative drive weaker and late
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include diff_board.inc

.param freq=2.44e9
.param imb_db=1 imb_deg=10

* CARRIER AND LOAD
* RFINP as in diff_pdc, RFINN imb_db weaker and imb_deg later than its antiphase
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 {0.632*pow(10, -imb_db/20)} {freq} 0 0 {180-imb_deg})
rsrcn rfn_open rfinn 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
save v(rfout) v(vsup) i(vsup) i(vpin) v(rfp_open) v(rfn_open) v(vss) i(l.xdut.xmid.xlmid.l1)
tran 1p 80n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pdc.dat v(rfout) v(vsup) i(vsup) i(vpin) v(rfp_open,vss) v(rfn_open,vss)
+ i(l.xdut.xmid.xlmid.l1)
.endc
.end
