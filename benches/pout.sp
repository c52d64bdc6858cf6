* pipcasc: output power, efficiency and harmonics across the band
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN RELEASED
vpd pd_open 0 0
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin)

* Each run starts from the operating point and lasts 80 ns. Over 11 corners and supplies the
* last 30 ns moved Pout by at most 0.013 dB (ss_hot, 1.7 V), and 100 ns runs read within
* 0.003 dB of 80 ns ones.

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
