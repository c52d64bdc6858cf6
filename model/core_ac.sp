* pipcasc model: capacitance of the drain and MID with the switch off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* CORE WITH THE SWITCH OFF
* D and MID forced, each an AC ground while the other is driven
vsup vdd 0 {vdd}
vpd pd 0 0
vmode1 mode1 0 1.8
vmode0 mode0 0 1.8
ibias vdd ibias 50u
vdrv drv 0 {vdd}
vd d 0 dc 0 ac 0
vm mid 0 dc 0 ac 0
vg1 g1 0 dc 0 ac 0
xcore vdd 0 pd mode1 mode0 ibias g3 drv d g1 mid pa_core

* The readings go to their own file, because ngspice's notes on gmin stepping can land in
* the middle of a line of the log.
.control
set num_threads=1
let omega = 2*pi*2.44e9

* DRAIN, MID AT ITS LEVEL WITH THE SWITCH OFF
* Below about 1.2 V M2 conducts and the figure is not a capacitance.
alter vm dc = 0.9
alter vd ac = 1
setplot const
let bias = 0
while bias < 4.65
  alter vd dc = bias
  ac lin 1 2.44e9 2.44e9
  let cdrain = -imag(i(vd))/omega
  let ccross = imag(i(vm))/omega
  echo "drain $&bias $&cdrain $&ccross" >> core_caps.txt
  setplot const
  let bias = bias + 0.1
end

* MID, DRAIN HIGH
alter vd ac = 0
alter vm ac = 1
alter vd dc = 2.5
let bias = 0
while bias < 2.05
  alter vm dc = bias
  ac lin 1 2.44e9 2.44e9
  let cmid = -imag(i(vm))/omega
  echo "mid $&bias $&cmid" >> core_caps.txt
  setplot const
  let bias = bias + 0.1
end

* SWITCH GATE TO MID, MID LOW
* M1's gate swings about 1.5 V and feeds charge into MID through its gate-drain capacitance,
* which the MID readings above count as capacitance to ground.
alter vm ac = 0
alter vm dc = 0.3
alter vg1 ac = 1
let bias = 0
while bias < 1.85
  alter vg1 dc = bias
  ac lin 1 2.44e9 2.44e9
  let cgate = imag(i(vm))/omega
  echo "gate $&bias $&cgate" >> core_caps.txt
  setplot const
  let bias = bias + 0.1
end
.endc
.end
