* pipcasc differential: device voltages of both halves through both power-down edges into a 10:1 mismatch
.include ../cells/pa_diff_top.spice
.include ../cells/pa_diff_outnet.spice
.include ../cells/pa_diff_midnet.spice
.include ../cells/balun.spice
.include diff_board.inc

.param freq=2.44e9
.param phase=0

* CARRIER
* 0 dBm available from 50 ohm on each side, in antiphase, returned to die VSS
vrfp rfp_open vss sin(0 0.632 {freq})
rsrcp rfp_open rfinp 50
vrfn rfn_open vss sin(0 0.632 {freq} 0 0 180)
rsrcn rfn_open rfinn 50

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
* released at 20 ns, asserted at 110 ns, released again at 150 ns, as the single-ended rugged runs
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0 110n 0 110.2n 1.8 150n 1.8 150.2n 0)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mida) v(xdut.g1a) v(xdut.vssa) v(xdut.da) v(xdut.xcorea.vc2) v(xdut.xcorea.n3) v(xdut.g3a) v(xdut.drva) v(xdut.xcorea.vc4) v(xdut.xcorea.pdn) v(xdut.xcorea.pd_slow) v(xdut.xcorea.vddl) v(xdut.xcorea.pdb) v(xdut.xcorea.bias_charge) v(xdut.xcorea.bias_ramp) v(xdut.xcorea.bias_late) v(xdut.xcorea.bias_on) v(xdut.xcorea.bias_off) v(xdut.xcorea.vc4_charge) v(xdut.xcorea.vc4_ramp) v(xdut.xcorea.vc4_late) v(xdut.xcorea.vc4_on) v(xdut.xcorea.vc4_off) v(xdut.xcorea.boost_n) v(xdut.xcorea.boost_stack) v(xdut.xcorea.vc2_top) v(xdut.xcorea.top_n) v(xdut.xcorea.vddf) v(xdut.xcorea.vc2_foot) v(xdut.xcorea.code11) v(xdut.xcorea.vc2_pull) v(xdut.xcorea.vc2_stack) v(xdut.xcorea.vc4_top) v(xdut.xcorea.switch_feed) v(xdut.xcorea.switch_bias) v(xdut.xcorea.switch_boost_top) v(xdut.xcorea.switch_clamp) v(ibias) v(xdut.xcorea.vb3) v(xdut.xcorea.driver_boost_top) v(xdut.xcorea.driver_boost) v(xdut.xcorea.mode1_n) v(xdut.xcorea.mode1_slow) v(xdut.xcorea.mode1_b) v(xdut.xcorea.mode0_n) v(xdut.xcorea.mode0_slow) v(xdut.xcorea.mode0_b) v(xdut.xcorea.mode_low) v(xdut.xcorea.low_stack) v(xdut.xcorea.code00) v(xdut.xcorea.code00_stack) v(xdut.xcorea.top_hold) v(xdut.xcorea.hold_stack) v(xdut.xcorea.run) v(xdut.xcorea.top_stack) v(xdut.xcorea.rep2_source) v(xdut.xcorea.sense_mirror) v(xdut.xcorea.sense_source) v(xdut.xcorea.code_sum) v(xdut.xcorea.g3_return) v(xdut.xcorea.diode_low) v(xdut.xcorea.code_base) v(xdut.xcorea.code_a) v(xdut.xcorea.code_b) v(xdut.xcorea.code_c) v(xdut.xcorea.mode_low_hv) v(xdut.midb) v(xdut.g1b) v(xdut.vssb) v(xdut.db) v(xdut.xcoreb.vc2) v(xdut.xcoreb.n3) v(xdut.g3b) v(xdut.drvb) v(xdut.xcoreb.vc4) v(xdut.xcoreb.pdn) v(xdut.xcoreb.pd_slow) v(xdut.xcoreb.vddl) v(xdut.xcoreb.pdb) v(xdut.xcoreb.bias_charge) v(xdut.xcoreb.bias_ramp) v(xdut.xcoreb.bias_late) v(xdut.xcoreb.bias_on) v(xdut.xcoreb.bias_off) v(xdut.xcoreb.vc4_charge) v(xdut.xcoreb.vc4_ramp) v(xdut.xcoreb.vc4_late) v(xdut.xcoreb.vc4_on) v(xdut.xcoreb.vc4_off) v(xdut.xcoreb.boost_n) v(xdut.xcoreb.boost_stack) v(xdut.xcoreb.vc2_top) v(xdut.xcoreb.top_n) v(xdut.xcoreb.vddf) v(xdut.xcoreb.vc2_foot) v(xdut.xcoreb.code11) v(xdut.xcoreb.vc2_pull) v(xdut.xcoreb.vc2_stack) v(xdut.xcoreb.vc4_top) v(xdut.xcoreb.switch_feed) v(xdut.xcoreb.switch_bias) v(xdut.xcoreb.switch_boost_top) v(xdut.xcoreb.switch_clamp) v(xdut.xcoreb.vb3) v(xdut.xcoreb.driver_boost_top) v(xdut.xcoreb.driver_boost) v(xdut.xcoreb.mode1_n) v(xdut.xcoreb.mode1_slow) v(xdut.xcoreb.mode1_b) v(xdut.xcoreb.mode0_n) v(xdut.xcoreb.mode0_slow) v(xdut.xcoreb.mode0_b) v(xdut.xcoreb.mode_low) v(xdut.xcoreb.low_stack) v(xdut.xcoreb.code00) v(xdut.xcoreb.code00_stack) v(xdut.xcoreb.top_hold) v(xdut.xcoreb.hold_stack) v(xdut.xcoreb.run) v(xdut.xcoreb.top_stack) v(xdut.xcoreb.rep2_source) v(xdut.xcoreb.sense_mirror) v(xdut.xcoreb.sense_source) v(xdut.xcoreb.code_sum) v(xdut.xcoreb.g3_return) v(xdut.xcoreb.diode_low) v(xdut.xcoreb.code_base) v(xdut.xcoreb.code_a) v(xdut.xcoreb.code_b) v(xdut.xcoreb.code_c) v(xdut.xcoreb.mode_low_hv) v(nload) i(vload)
tran 1p 300n 0 5p
wrdata rugged.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mida) v(xdut.g1a) v(xdut.vssa) v(xdut.da) v(xdut.xcorea.vc2) v(xdut.xcorea.n3) v(xdut.g3a) v(xdut.drva) v(xdut.xcorea.vc4) v(xdut.xcorea.pdn) v(xdut.xcorea.pd_slow) v(xdut.xcorea.vddl) v(xdut.xcorea.pdb) v(xdut.xcorea.bias_charge) v(xdut.xcorea.bias_ramp) v(xdut.xcorea.bias_late) v(xdut.xcorea.bias_on) v(xdut.xcorea.bias_off) v(xdut.xcorea.vc4_charge) v(xdut.xcorea.vc4_ramp) v(xdut.xcorea.vc4_late) v(xdut.xcorea.vc4_on) v(xdut.xcorea.vc4_off) v(xdut.xcorea.boost_n) v(xdut.xcorea.boost_stack) v(xdut.xcorea.vc2_top) v(xdut.xcorea.top_n) v(xdut.xcorea.vddf) v(xdut.xcorea.vc2_foot) v(xdut.xcorea.code11) v(xdut.xcorea.vc2_pull) v(xdut.xcorea.vc2_stack) v(xdut.xcorea.vc4_top) v(xdut.xcorea.switch_feed) v(xdut.xcorea.switch_bias) v(xdut.xcorea.switch_boost_top) v(xdut.xcorea.switch_clamp) v(ibias) v(xdut.xcorea.vb3) v(xdut.xcorea.driver_boost_top) v(xdut.xcorea.driver_boost) v(xdut.xcorea.mode1_n) v(xdut.xcorea.mode1_slow) v(xdut.xcorea.mode1_b) v(xdut.xcorea.mode0_n) v(xdut.xcorea.mode0_slow) v(xdut.xcorea.mode0_b) v(xdut.xcorea.mode_low) v(xdut.xcorea.low_stack) v(xdut.xcorea.code00) v(xdut.xcorea.code00_stack) v(xdut.xcorea.top_hold) v(xdut.xcorea.hold_stack) v(xdut.xcorea.run) v(xdut.xcorea.top_stack) v(xdut.xcorea.rep2_source) v(xdut.xcorea.sense_mirror) v(xdut.xcorea.sense_source) v(xdut.xcorea.code_sum) v(xdut.xcorea.g3_return) v(xdut.xcorea.diode_low) v(xdut.xcorea.code_base) v(xdut.xcorea.code_a) v(xdut.xcorea.code_b) v(xdut.xcorea.code_c) v(xdut.xcorea.mode_low_hv) v(xdut.midb) v(xdut.g1b) v(xdut.vssb) v(xdut.db) v(xdut.xcoreb.vc2) v(xdut.xcoreb.n3) v(xdut.g3b) v(xdut.drvb) v(xdut.xcoreb.vc4) v(xdut.xcoreb.pdn) v(xdut.xcoreb.pd_slow) v(xdut.xcoreb.vddl) v(xdut.xcoreb.pdb) v(xdut.xcoreb.bias_charge) v(xdut.xcoreb.bias_ramp) v(xdut.xcoreb.bias_late) v(xdut.xcoreb.bias_on) v(xdut.xcoreb.bias_off) v(xdut.xcoreb.vc4_charge) v(xdut.xcoreb.vc4_ramp) v(xdut.xcoreb.vc4_late) v(xdut.xcoreb.vc4_on) v(xdut.xcoreb.vc4_off) v(xdut.xcoreb.boost_n) v(xdut.xcoreb.boost_stack) v(xdut.xcoreb.vc2_top) v(xdut.xcoreb.top_n) v(xdut.xcoreb.vddf) v(xdut.xcoreb.vc2_foot) v(xdut.xcoreb.code11) v(xdut.xcoreb.vc2_pull) v(xdut.xcoreb.vc2_stack) v(xdut.xcoreb.vc4_top) v(xdut.xcoreb.switch_feed) v(xdut.xcoreb.switch_bias) v(xdut.xcoreb.switch_boost_top) v(xdut.xcoreb.switch_clamp) v(xdut.xcoreb.vb3) v(xdut.xcoreb.driver_boost_top) v(xdut.xcoreb.driver_boost) v(xdut.xcoreb.mode1_n) v(xdut.xcoreb.mode1_slow) v(xdut.xcoreb.mode1_b) v(xdut.xcoreb.mode0_n) v(xdut.xcoreb.mode0_slow) v(xdut.xcoreb.mode0_b) v(xdut.xcoreb.mode_low) v(xdut.xcoreb.low_stack) v(xdut.xcoreb.code00) v(xdut.xcoreb.code00_stack) v(xdut.xcoreb.top_hold) v(xdut.xcoreb.hold_stack) v(xdut.xcoreb.run) v(xdut.xcoreb.top_stack) v(xdut.xcoreb.rep2_source) v(xdut.xcoreb.sense_mirror) v(xdut.xcoreb.sense_source) v(xdut.xcoreb.code_sum) v(xdut.xcoreb.g3_return) v(xdut.xcoreb.diode_low) v(xdut.xcoreb.code_base) v(xdut.xcoreb.code_a) v(xdut.xcoreb.code_b) v(xdut.xcoreb.code_c) v(xdut.xcoreb.mode_low_hv) v(nload) i(vload)
.endc
.end
