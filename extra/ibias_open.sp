* pipcasc: IBIAS open with the carrier present, the steady state long after PD release
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include ../benches/board.inc

.param freq=2.44e9

* CARRIER AND LOAD
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50
rload rfout 0 50

* POWER-DOWN
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0)
rpd pd_open pd 1k

* Without the reference the driver bias decays through the mirror diode for about a
* microsecond after the boost window, so only the last 330 ns are kept.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(vss) v(ibias) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.g3) v(xdut.mid) v(xdut.xcore.vb3) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_late) v(xdut.xcore.bias_off) v(xdut.xcore.bias_on) v(xdut.xcore.bias_ramp) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.driver_boost) v(xdut.xcore.driver_boost_top) v(xdut.xcore.pd_slow) v(xdut.xcore.pdb) v(xdut.xcore.pdn) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(xdut.xcore.switch_feed) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_off) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_top) v(xdut.xcore.vddf) v(xdut.xcore.vddl) v(xdut.xcore.n3) 
tran 1p 2u 1.67u 5p
wrdata pdc.dat v(rfout) v(vsup) i(vsup) i(vpin)
wrdata stress_2440.dat v(rfout) v(vsup) i(vsup) i(vpin) v(vss) v(ibias) v(xdut.d) v(xdut.drv) v(xdut.g1) v(xdut.g3) v(xdut.mid) v(xdut.xcore.vb3) v(xdut.xcore.vc2) v(xdut.xcore.vc4) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_late) v(xdut.xcore.bias_off) v(xdut.xcore.bias_on) v(xdut.xcore.bias_ramp) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.driver_boost) v(xdut.xcore.driver_boost_top) v(xdut.xcore.pd_slow) v(xdut.xcore.pdb) v(xdut.xcore.pdn) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(xdut.xcore.switch_feed) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_off) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_top) v(xdut.xcore.vddf) v(xdut.xcore.vddl) v(xdut.xcore.n3)
.endc
.end
