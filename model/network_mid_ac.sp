* pipcasc model: the network at MID, alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* MID NETWORK
vm mid 0 dc 0 ac 1
xmid mid 0 pa_midnet

.control
set num_threads=1
set wr_singlescale

* ADMITTANCE
* on the grid of the drain network
ac lin 1600 25e6 40e9
wrdata network_mid.dat i(vm)

* DC CONDUCTANCE
alter vm dc = 0.1
op
let conductance = -i(vm)/0.1
echo "mid_dc_siemens $&conductance" > mid_dc.txt
.endc
.end
