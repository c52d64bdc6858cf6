* pipcasc model: M2 drain current against its drain and source, at three supplies
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the circuit's own operating point, written by model_bench.py before the sweep
.include nodeset.spice

* CORE WITH THE SWITCH OFF
* MID and D forced, G1 at 0 V, so the current into D is M2's with its gate at VC2
vsup vdd 0 {vdd}
vpd pd 0 0
vmode1 mode1 0 {1.8*$MODE1}
vmode0 mode0 0 {1.8*$MODE0}
ibias vdd ibias 50u
vdrv drv 0 {vdd}
vd d 0 0
vm mid 0 0
vg1 g1 0 0
xcore vdd 0 pd mode1 mode0 ibias g3 drv d g1 mid pa_core

.control
set num_threads=1
set wr_singlescale

* TABLES
* VC2 follows the supply, so M2 is taken at the low, middle and high supply. MID steps by
* 50 mV: at code 00 M2 turns off within 0.3 V of MID, and a 0.1 V grid, interpolated, read
* code 00 0.29 dB high.
alter vsup dc = 1.7
alter vdrv dc = 1.7
dc vd 0 4.6 0.1 vm 0 2 0.05
wrdata switch_m2_1v7.dat -i(vd) v(mid)
alter vsup dc = 1.8
alter vdrv dc = 1.8
dc vd 0 4.6 0.1 vm 0 2 0.05
wrdata switch_m2_1v8.dat -i(vd) v(mid)
alter vsup dc = 1.9
alter vdrv dc = 1.9
dc vd 0 4.6 0.1 vm 0 2 0.05
wrdata switch_m2_1v9.dat -i(vd) v(mid)

* ON CURRENT AGAINST TEMPERATURE
alter vsup dc = {vdd}
alter vdrv dc = {vdd}
alter vd dc = 0.4
alter vm dc = 0.2
dc temp -40 125 5
wrdata switch_m2_temp.dat -i(vd)
.endc
.end
