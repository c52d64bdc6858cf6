* pipcasc differential: device voltages of both halves through both power-down edges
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

* POWER-DOWN
* released at 20 ns, asserted at 110 ns, released again at 150 ns. The run ends 150 ns after
* the second release, as the rugged runs do: at 260 ns Pout at 2.48 GHz and ff 105 C still
* moved 0.06 dB in the last 30 ns.
vpd pd_open 0 pwl(0 1.8 20n 1.8 20.2n 0 110n 0 110.2n 1.8 150n 1.8 150.2n 0)
rpd pd_open pd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mida) v(xdut.g1a) v(xdut.vssa) v(xdut.da) v(xdut.xcorea.vc2) v(xdut.xcorea.n3) v(xdut.g3a) v(xdut.drva) v(xdut.xcorea.vc4) v(xdut.xcorea.pdn) v(xdut.xcorea.pd_slow) v(xdut.xcorea.vddl) v(xdut.xcorea.pdb) v(xdut.xcorea.bias_charge) v(xdut.xcorea.bias_ramp) v(xdut.xcorea.bias_late) v(xdut.xcorea.bias_on) v(xdut.xcorea.bias_off) v(xdut.xcorea.vc4_charge) v(xdut.xcorea.vc4_ramp) v(xdut.xcorea.vc4_late) v(xdut.xcorea.vc4_on) v(xdut.xcorea.vc4_off) v(xdut.xcorea.boost_n) v(xdut.xcorea.boost_stack) v(xdut.xcorea.vc2_top) v(xdut.xcorea.top_n) v(xdut.xcorea.vddf) v(xdut.xcorea.vc2_foot) v(xdut.xcorea.code11) v(xdut.xcorea.vc2_pull) v(xdut.xcorea.vc2_stack) v(xdut.xcorea.vc4_top) v(xdut.xcorea.switch_feed) v(xdut.xcorea.switch_bias) v(xdut.xcorea.switch_boost_top) v(xdut.xcorea.switch_clamp) v(ibias) v(xdut.xcorea.vb3) v(xdut.xcorea.driver_boost_top) v(xdut.xcorea.driver_boost) v(xdut.xcorea.mode1_n) v(xdut.xcorea.mode1_slow) v(xdut.xcorea.mode1_b) v(xdut.xcorea.mode0_n) v(xdut.xcorea.mode0_slow) v(xdut.xcorea.mode0_b) v(xdut.xcorea.mode_low) v(xdut.xcorea.low_stack) v(xdut.xcorea.code00) v(xdut.xcorea.code00_stack) v(xdut.xcorea.top_hold) v(xdut.xcorea.hold_stack) v(xdut.xcorea.run) v(xdut.xcorea.top_stack) v(xdut.xcorea.rep2_source) v(xdut.xcorea.sense_mirror) v(xdut.xcorea.sense_source) v(xdut.xcorea.code_sum) v(xdut.xcorea.g3_return) v(xdut.xcorea.diode_low) v(xdut.xcorea.code_base) v(xdut.xcorea.code_a) v(xdut.xcorea.code_b) v(xdut.xcorea.code_c) v(xdut.xcorea.mode_low_hv) v(xdut.midb) v(xdut.g1b) v(xdut.vssb) v(xdut.db) v(xdut.xcoreb.vc2) v(xdut.xcoreb.n3) v(xdut.g3b) v(xdut.drvb) v(xdut.xcoreb.vc4) v(xdut.xcoreb.pdn) v(xdut.xcoreb.pd_slow) v(xdut.xcoreb.vddl) v(xdut.xcoreb.pdb) v(xdut.xcoreb.bias_charge) v(xdut.xcoreb.bias_ramp) v(xdut.xcoreb.bias_late) v(xdut.xcoreb.bias_on) v(xdut.xcoreb.bias_off) v(xdut.xcoreb.vc4_charge) v(xdut.xcoreb.vc4_ramp) v(xdut.xcoreb.vc4_late) v(xdut.xcoreb.vc4_on) v(xdut.xcoreb.vc4_off) v(xdut.xcoreb.boost_n) v(xdut.xcoreb.boost_stack) v(xdut.xcoreb.vc2_top) v(xdut.xcoreb.top_n) v(xdut.xcoreb.vddf) v(xdut.xcoreb.vc2_foot) v(xdut.xcoreb.code11) v(xdut.xcoreb.vc2_pull) v(xdut.xcoreb.vc2_stack) v(xdut.xcoreb.vc4_top) v(xdut.xcoreb.switch_feed) v(xdut.xcoreb.switch_bias) v(xdut.xcoreb.switch_boost_top) v(xdut.xcoreb.switch_clamp) v(xdut.xcoreb.vb3) v(xdut.xcoreb.driver_boost_top) v(xdut.xcoreb.driver_boost) v(xdut.xcoreb.mode1_n) v(xdut.xcoreb.mode1_slow) v(xdut.xcoreb.mode1_b) v(xdut.xcoreb.mode0_n) v(xdut.xcoreb.mode0_slow) v(xdut.xcoreb.mode0_b) v(xdut.xcoreb.mode_low) v(xdut.xcoreb.low_stack) v(xdut.xcoreb.code00) v(xdut.xcoreb.code00_stack) v(xdut.xcoreb.top_hold) v(xdut.xcoreb.hold_stack) v(xdut.xcoreb.run) v(xdut.xcoreb.top_stack) v(xdut.xcoreb.rep2_source) v(xdut.xcoreb.sense_mirror) v(xdut.xcoreb.sense_source) v(xdut.xcoreb.code_sum) v(xdut.xcoreb.g3_return) v(xdut.xcoreb.diode_low) v(xdut.xcoreb.code_base) v(xdut.xcoreb.code_a) v(xdut.xcoreb.code_b) v(xdut.xcoreb.code_c) v(xdut.xcoreb.mode_low_hv)

alterparam freq=2.405e9
reset
tran 1p 300n 0 5p
wrdata stress_2405.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mida) v(xdut.g1a) v(xdut.vssa) v(xdut.da) v(xdut.xcorea.vc2) v(xdut.xcorea.n3) v(xdut.g3a) v(xdut.drva) v(xdut.xcorea.vc4) v(xdut.xcorea.pdn) v(xdut.xcorea.pd_slow) v(xdut.xcorea.vddl) v(xdut.xcorea.pdb) v(xdut.xcorea.bias_charge) v(xdut.xcorea.bias_ramp) v(xdut.xcorea.bias_late) v(xdut.xcorea.bias_on) v(xdut.xcorea.bias_off) v(xdut.xcorea.vc4_charge) v(xdut.xcorea.vc4_ramp) v(xdut.xcorea.vc4_late) v(xdut.xcorea.vc4_on) v(xdut.xcorea.vc4_off) v(xdut.xcorea.boost_n) v(xdut.xcorea.boost_stack) v(xdut.xcorea.vc2_top) v(xdut.xcorea.top_n) v(xdut.xcorea.vddf) v(xdut.xcorea.vc2_foot) v(xdut.xcorea.code11) v(xdut.xcorea.vc2_pull) v(xdut.xcorea.vc2_stack) v(xdut.xcorea.vc4_top) v(xdut.xcorea.switch_feed) v(xdut.xcorea.switch_bias) v(xdut.xcorea.switch_boost_top) v(xdut.xcorea.switch_clamp) v(ibias) v(xdut.xcorea.vb3) v(xdut.xcorea.driver_boost_top) v(xdut.xcorea.driver_boost) v(xdut.xcorea.mode1_n) v(xdut.xcorea.mode1_slow) v(xdut.xcorea.mode1_b) v(xdut.xcorea.mode0_n) v(xdut.xcorea.mode0_slow) v(xdut.xcorea.mode0_b) v(xdut.xcorea.mode_low) v(xdut.xcorea.low_stack) v(xdut.xcorea.code00) v(xdut.xcorea.code00_stack) v(xdut.xcorea.top_hold) v(xdut.xcorea.hold_stack) v(xdut.xcorea.run) v(xdut.xcorea.top_stack) v(xdut.xcorea.rep2_source) v(xdut.xcorea.sense_mirror) v(xdut.xcorea.sense_source) v(xdut.xcorea.code_sum) v(xdut.xcorea.g3_return) v(xdut.xcorea.diode_low) v(xdut.xcorea.code_base) v(xdut.xcorea.code_a) v(xdut.xcorea.code_b) v(xdut.xcorea.code_c) v(xdut.xcorea.mode_low_hv) v(xdut.midb) v(xdut.g1b) v(xdut.vssb) v(xdut.db) v(xdut.xcoreb.vc2) v(xdut.xcoreb.n3) v(xdut.g3b) v(xdut.drvb) v(xdut.xcoreb.vc4) v(xdut.xcoreb.pdn) v(xdut.xcoreb.pd_slow) v(xdut.xcoreb.vddl) v(xdut.xcoreb.pdb) v(xdut.xcoreb.bias_charge) v(xdut.xcoreb.bias_ramp) v(xdut.xcoreb.bias_late) v(xdut.xcoreb.bias_on) v(xdut.xcoreb.bias_off) v(xdut.xcoreb.vc4_charge) v(xdut.xcoreb.vc4_ramp) v(xdut.xcoreb.vc4_late) v(xdut.xcoreb.vc4_on) v(xdut.xcoreb.vc4_off) v(xdut.xcoreb.boost_n) v(xdut.xcoreb.boost_stack) v(xdut.xcoreb.vc2_top) v(xdut.xcoreb.top_n) v(xdut.xcoreb.vddf) v(xdut.xcoreb.vc2_foot) v(xdut.xcoreb.code11) v(xdut.xcoreb.vc2_pull) v(xdut.xcoreb.vc2_stack) v(xdut.xcoreb.vc4_top) v(xdut.xcoreb.switch_feed) v(xdut.xcoreb.switch_bias) v(xdut.xcoreb.switch_boost_top) v(xdut.xcoreb.switch_clamp) v(xdut.xcoreb.vb3) v(xdut.xcoreb.driver_boost_top) v(xdut.xcoreb.driver_boost) v(xdut.xcoreb.mode1_n) v(xdut.xcoreb.mode1_slow) v(xdut.xcoreb.mode1_b) v(xdut.xcoreb.mode0_n) v(xdut.xcoreb.mode0_slow) v(xdut.xcoreb.mode0_b) v(xdut.xcoreb.mode_low) v(xdut.xcoreb.low_stack) v(xdut.xcoreb.code00) v(xdut.xcoreb.code00_stack) v(xdut.xcoreb.top_hold) v(xdut.xcoreb.hold_stack) v(xdut.xcoreb.run) v(xdut.xcoreb.top_stack) v(xdut.xcoreb.rep2_source) v(xdut.xcoreb.sense_mirror) v(xdut.xcoreb.sense_source) v(xdut.xcoreb.code_sum) v(xdut.xcoreb.g3_return) v(xdut.xcoreb.diode_low) v(xdut.xcoreb.code_base) v(xdut.xcoreb.code_a) v(xdut.xcoreb.code_b) v(xdut.xcoreb.code_c) v(xdut.xcoreb.mode_low_hv)
destroy all

alterparam freq=2.48e9
reset
tran 1p 300n 0 5p
wrdata stress_2480.dat v(rfout) v(vsup) i(vsup) i(vpin) v(xdut.mida) v(xdut.g1a) v(xdut.vssa) v(xdut.da) v(xdut.xcorea.vc2) v(xdut.xcorea.n3) v(xdut.g3a) v(xdut.drva) v(xdut.xcorea.vc4) v(xdut.xcorea.pdn) v(xdut.xcorea.pd_slow) v(xdut.xcorea.vddl) v(xdut.xcorea.pdb) v(xdut.xcorea.bias_charge) v(xdut.xcorea.bias_ramp) v(xdut.xcorea.bias_late) v(xdut.xcorea.bias_on) v(xdut.xcorea.bias_off) v(xdut.xcorea.vc4_charge) v(xdut.xcorea.vc4_ramp) v(xdut.xcorea.vc4_late) v(xdut.xcorea.vc4_on) v(xdut.xcorea.vc4_off) v(xdut.xcorea.boost_n) v(xdut.xcorea.boost_stack) v(xdut.xcorea.vc2_top) v(xdut.xcorea.top_n) v(xdut.xcorea.vddf) v(xdut.xcorea.vc2_foot) v(xdut.xcorea.code11) v(xdut.xcorea.vc2_pull) v(xdut.xcorea.vc2_stack) v(xdut.xcorea.vc4_top) v(xdut.xcorea.switch_feed) v(xdut.xcorea.switch_bias) v(xdut.xcorea.switch_boost_top) v(xdut.xcorea.switch_clamp) v(ibias) v(xdut.xcorea.vb3) v(xdut.xcorea.driver_boost_top) v(xdut.xcorea.driver_boost) v(xdut.xcorea.mode1_n) v(xdut.xcorea.mode1_slow) v(xdut.xcorea.mode1_b) v(xdut.xcorea.mode0_n) v(xdut.xcorea.mode0_slow) v(xdut.xcorea.mode0_b) v(xdut.xcorea.mode_low) v(xdut.xcorea.low_stack) v(xdut.xcorea.code00) v(xdut.xcorea.code00_stack) v(xdut.xcorea.top_hold) v(xdut.xcorea.hold_stack) v(xdut.xcorea.run) v(xdut.xcorea.top_stack) v(xdut.xcorea.rep2_source) v(xdut.xcorea.sense_mirror) v(xdut.xcorea.sense_source) v(xdut.xcorea.code_sum) v(xdut.xcorea.g3_return) v(xdut.xcorea.diode_low) v(xdut.xcorea.code_base) v(xdut.xcorea.code_a) v(xdut.xcorea.code_b) v(xdut.xcorea.code_c) v(xdut.xcorea.mode_low_hv) v(xdut.midb) v(xdut.g1b) v(xdut.vssb) v(xdut.db) v(xdut.xcoreb.vc2) v(xdut.xcoreb.n3) v(xdut.g3b) v(xdut.drvb) v(xdut.xcoreb.vc4) v(xdut.xcoreb.pdn) v(xdut.xcoreb.pd_slow) v(xdut.xcoreb.vddl) v(xdut.xcoreb.pdb) v(xdut.xcoreb.bias_charge) v(xdut.xcoreb.bias_ramp) v(xdut.xcoreb.bias_late) v(xdut.xcoreb.bias_on) v(xdut.xcoreb.bias_off) v(xdut.xcoreb.vc4_charge) v(xdut.xcoreb.vc4_ramp) v(xdut.xcoreb.vc4_late) v(xdut.xcoreb.vc4_on) v(xdut.xcoreb.vc4_off) v(xdut.xcoreb.boost_n) v(xdut.xcoreb.boost_stack) v(xdut.xcoreb.vc2_top) v(xdut.xcoreb.top_n) v(xdut.xcoreb.vddf) v(xdut.xcoreb.vc2_foot) v(xdut.xcoreb.code11) v(xdut.xcoreb.vc2_pull) v(xdut.xcoreb.vc2_stack) v(xdut.xcoreb.vc4_top) v(xdut.xcoreb.switch_feed) v(xdut.xcoreb.switch_bias) v(xdut.xcoreb.switch_boost_top) v(xdut.xcoreb.switch_clamp) v(xdut.xcoreb.vb3) v(xdut.xcoreb.driver_boost_top) v(xdut.xcoreb.driver_boost) v(xdut.xcoreb.mode1_n) v(xdut.xcoreb.mode1_slow) v(xdut.xcoreb.mode1_b) v(xdut.xcoreb.mode0_n) v(xdut.xcoreb.mode0_slow) v(xdut.xcoreb.mode0_b) v(xdut.xcoreb.mode_low) v(xdut.xcoreb.low_stack) v(xdut.xcoreb.code00) v(xdut.xcoreb.code00_stack) v(xdut.xcoreb.top_hold) v(xdut.xcoreb.hold_stack) v(xdut.xcoreb.run) v(xdut.xcoreb.top_stack) v(xdut.xcoreb.rep2_source) v(xdut.xcoreb.sense_mirror) v(xdut.xcoreb.sense_source) v(xdut.xcoreb.code_sum) v(xdut.xcoreb.g3_return) v(xdut.xcoreb.diode_low) v(xdut.xcoreb.code_base) v(xdut.xcoreb.code_a) v(xdut.xcoreb.code_b) v(xdut.xcoreb.code_c) v(xdut.xcoreb.mode_low_hv)
.endc
.end
