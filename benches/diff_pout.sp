* pipcasc differential: output power, efficiency and harmonics across the band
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

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin)

* Each run starts from the operating point and lasts 80 ns, as the single-ended pout runs.
alterparam freq=2.405e9
reset
tran 1p 80n 0 5p
wrdata pout_2405.dat v(rfout) v(vsup) i(vsup) i(vpin)
destroy all

alterparam freq=2.44e9
reset
tran 1p 80n 0 5p
wrdata pout_2440.dat v(rfout) v(vsup) i(vsup) i(vpin)
destroy all

alterparam freq=2.48e9
reset
tran 1p 80n 0 5p
wrdata pout_2480.dat v(rfout) v(vsup) i(vsup) i(vpin)
.endc
.end
