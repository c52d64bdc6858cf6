* pipcasc: device voltages through both power-down edges with the carrier present
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN
* released at 20 ns, asserted at 110 ns, released again at 150 ns
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0 110n 0 110.2n 1.8 150n 1.8 150.2n 0)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(vss) v(ibias) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.g3) v(xdut.mid) v(xdut.xcore.vb3) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_late) v(xdut.xcore.bias_off) v(xdut.xcore.bias_on) v(xdut.xcore.bias_ramp) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.driver_boost) v(xdut.xcore.driver_boost_top) v(xdut.xcore.pd_slow) v(xdut.xcore.pdb) v(xdut.xcore.pdn) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(xdut.xcore.switch_feed) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_off) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_top) v(xdut.xcore.vddf) v(xdut.xcore.vddl) v(xdut.xcore.n3) 

alterparam freq=2.405e9
reset
tran 1p 330n 0 2p
wrdata stress_2405.dat v(rfout) v(vsup) i(vsup) i(vpin) v(vss) v(ibias) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.g3) v(xdut.mid) v(xdut.xcore.vb3) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_late) v(xdut.xcore.bias_off) v(xdut.xcore.bias_on) v(xdut.xcore.bias_ramp) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.driver_boost) v(xdut.xcore.driver_boost_top) v(xdut.xcore.pd_slow) v(xdut.xcore.pdb) v(xdut.xcore.pdn) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(xdut.xcore.switch_feed) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_off) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_top) v(xdut.xcore.vddf) v(xdut.xcore.vddl) v(xdut.xcore.n3) 
destroy all

alterparam freq=2.48e9
reset
tran 1p 330n 0 2p
wrdata stress_2480.dat v(rfout) v(vsup) i(vsup) i(vpin) v(vss) v(ibias) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.g3) v(xdut.mid) v(xdut.xcore.vb3) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_late) v(xdut.xcore.bias_off) v(xdut.xcore.bias_on) v(xdut.xcore.bias_ramp) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.driver_boost) v(xdut.xcore.driver_boost_top) v(xdut.xcore.pd_slow) v(xdut.xcore.pdb) v(xdut.xcore.pdn) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(xdut.xcore.switch_feed) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_off) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_top) v(xdut.xcore.vddf) v(xdut.xcore.vddl) v(xdut.xcore.n3) 
.endc
.end
