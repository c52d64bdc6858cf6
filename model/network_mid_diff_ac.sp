* pipcasc model: the network across the two MID nodes of the differential stage, alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/pa_diff_midnet.spice

* MID NETWORK
vma mida 0 dc 0 ac 1
vmb midb 0 dc 0 ac 1 180
xmid mida midb 0 pa_diff_midnet

.control
set num_threads=1
set wr_singlescale

* ADMITTANCE OF ONE HALF
* MIDA and MIDB in antiphase at the odd harmonics, in phase at the even ones, on the grid
* of the drain network
ac lin 1600 25e6 40e9
wrdata network_mid_odd.dat i(vma)
alter vmb acphase = 0
ac lin 1600 25e6 40e9
wrdata network_mid_even.dat i(vma)

* DC CONDUCTANCE OF ONE HALF
* DC is common mode, so both pins move together
alter vma dc = 0.1
alter vmb dc = 0.1
op
let conductance = -i(vma)/0.1
echo "mid_dc_siemens $&conductance" > mid_dc.txt
.endc
.end
