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
.param pd_assert=110e-9 pd_release=150e-9
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0 {pd_assert} 0 {pd_assert+0.2n} 1.8 {pd_release} 1.8
+ {pd_release+0.2n} 0)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source)

alterparam freq=2.405e9
reset
tran 1p 330n 0 5p
wrdata stress_2405.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source)
destroy all

alterparam freq=2.48e9
reset
tran 1p 330n 0 5p
wrdata stress_2480.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source)
destroy all

* Code steps under carrier, PD released at 20 ns only: 10, 01 and 00 from 120 ns, 30 ns
* apart, then back to 11 at 210 ns.
alterparam freq=2.44e9
alterparam pd_assert=1
alterparam pd_release=2
alterparam step1=120e-9
alterparam step2=150e-9
alterparam step3=180e-9
alterparam step4=210e-9
reset
tran 1p 330n 0 5p
wrdata stress_steps.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source)
.endc
.end
