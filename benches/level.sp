* pipcasc: output power at each mode code, each held from the start, after PD is released
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns, 200 ps edges behind 1 kohm
vpd pd_open 0 pulse(1.8 0 20n 200p 200p 1u 2u)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcore.vc2)

* Code 11 runs as long as func. The low codes run to 400 ns: in the boost window VB3 rises
* toward its code-11 value and then settles to the lower value of the low codes, and the
* code current, set from VB3 at a low overdrive, follows it. On the extracted core code 00
* was still moving 0.04 to 0.06 dB in the last 30 ns of a 270 ns run at tt.

alterparam mode1=1
alterparam mode0=1
reset
tran 1p 270n 0 2p
wrdata level_11.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcore.vc2)
destroy all

alterparam mode1=1
alterparam mode0=0
reset
tran 1p 400n 0 2p
wrdata level_10.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcore.vc2)
destroy all

alterparam mode1=0
alterparam mode0=1
reset
tran 1p 400n 0 2p
wrdata level_01.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcore.vc2)
destroy all

alterparam mode1=0
alterparam mode0=0
reset
tran 1p 400n 0 2p
wrdata level_00.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.xcore.vc2)
.endc
.end
