* pipcasc model: M1 drain current against its gate and drain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the circuit's own operating point, written by model_bench.py before the sweep
.include nodeset.spice

* CORE WITH M2 SHORTED
* D and MID on one forced node, so M2 carries nothing and the current is M1's
vsup vdd 0 {vdd}
vpd pd 0 0
vmode1 mode1 0 1.8
vmode0 mode0 0 1.8
ibias vdd ibias 50u
vdrv drv 0 {vdd}
vm mid 0 0
vg1 g1 0 0
xcore vdd 0 pd mode1 mode0 ibias g3 drv mid g1 mid pa_core

.control
set num_threads=1
set wr_singlescale

* TABLE
dc vm 0 2 0.05 vg1 -0.4 2 0.05
wrdata switch_m1.dat -i(vm) v(g1)

* ON CURRENT AGAINST TEMPERATURE
alter vm dc = 0.2
alter vg1 dc = 1.5
dc temp -40 125 5
wrdata switch_m1_temp.dat -i(vm)
.endc
.end
