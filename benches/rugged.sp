* pipcasc: device voltages through both power-down edges into a 10:1 mismatch
.include ../cells/pa_top.spice
.include ../cells/pa_outnet.spice
.include board.inc

.param freq=2.44e9
.param phase=0

* CARRIER
vrf rf_open 0 sin(0 0.632 {freq})
rsrc rf_open rfin 50

* MISMATCHED LOAD
* Reflection 9/11 (VSWR 10) at phase degrees on 50 ohm, made at the carrier by a resistor in
* series with a coil or a capacitor. ngspice's .if loses the PDK's parameters, so both are always
* placed. An inductive load keeps a 10 nF block whose reactance the coil takes up, and a
* capacitive load gets a 0 H coil, which ngspice treats as a short.
* RFOUT has no DC path of its own, so rreturn gives the operating point one. At the carrier it
* changes the load by less than 0.02 ohm. vload reads the current of the whole branch.
.param omega={2*3.141592653589793*freq}
.param gamma_re={9/11*cos(phase*3.141592653589793/180)}
.param gamma_im={9/11*sin(phase*3.141592653589793/180)}
.param load_r={50*(1 - gamma_re*gamma_re - gamma_im*gamma_im)/((1 - gamma_re)*(1 - gamma_re) + gamma_im*gamma_im)}
.param load_x={100*gamma_im/((1 - gamma_re)*(1 - gamma_re) + gamma_im*gamma_im)}
.param load_c={load_x < -1e-9 ? -1/(omega*load_x) : 10e-9}
.param load_l={load_x < -1e-9 ? 0 : (load_x + 1/(omega*load_c))/omega}
lload rfout nseries {load_l}
cload nseries nload {load_c}
rreturn nseries nload 1meg
rload nload nsense {load_r}
vload nsense 0 0

* POWER-DOWN
* released at 20 ns, asserted at 110 ns, released again at 150 ns. The run ends 150 ns after
* the second release: the stress peaks of all sixteen runs fell within 90 ns of it, and the
* last 30 ns move Pout by at most 0.02 dB.
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0 110n 0 110.2n 1.8 150n 1.8 150.2n 0)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source) v(nload) i(vload)
tran 1p 300n 0 5p
wrdata rugged.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mid) v(xdut.g1) v(vss) v(xdut.d) v(xdut.xcore.vc2) v(xdut.xcore.n3) v(xdut.g3) v(xdut.drv) v(xdut.xcore.vc4) v(xdut.xcore.pdn) v(xdut.xcore.pd_slow) v(xdut.xcore.vddl) v(xdut.xcore.pdb) v(xdut.xcore.bias_charge) v(xdut.xcore.bias_ramp) v(xdut.xcore.bias_late) v(xdut.xcore.bias_on) v(xdut.xcore.bias_off) v(xdut.xcore.vc4_charge) v(xdut.xcore.vc4_ramp) v(xdut.xcore.vc4_late) v(xdut.xcore.vc4_on) v(xdut.xcore.vc4_off) v(xdut.xcore.boost_n) v(xdut.xcore.boost_stack) v(xdut.xcore.vc2_top) v(xdut.xcore.top_n) v(xdut.xcore.vddf) v(xdut.xcore.vc2_foot) v(xdut.xcore.code11) v(xdut.xcore.vc2_pull) v(xdut.xcore.vc2_stack) v(xdut.xcore.vc4_top) v(xdut.xcore.switch_feed) v(xdut.xcore.switch_bias) v(xdut.xcore.switch_boost_top) v(xdut.xcore.switch_clamp) v(ibias) v(xdut.xcore.vb3) v(xdut.xcore.driver_boost_top) v(xdut.xcore.driver_boost) v(xdut.xcore.mode1_n) v(xdut.xcore.mode1_slow) v(xdut.xcore.mode1_b) v(xdut.xcore.mode0_n) v(xdut.xcore.mode0_slow) v(xdut.xcore.mode0_b) v(xdut.xcore.mode_low) v(xdut.xcore.low_stack) v(xdut.xcore.code00) v(xdut.xcore.code00_stack) v(xdut.xcore.top_hold) v(xdut.xcore.hold_stack) v(xdut.xcore.run) v(xdut.xcore.top_stack) v(xdut.xcore.rep2_source) v(xdut.xcore.g3_return) v(xdut.xcore.diode_low) v(xdut.xcore.code_base) v(xdut.xcore.code_a) v(xdut.xcore.code_b) v(xdut.xcore.mode_low_hv) v(xdut.xcore.code_sum) v(xdut.xcore.code_c) v(xdut.xcore.sense_mirror) v(xdut.xcore.sense_source) v(nload) i(vload)
.endc
.end
