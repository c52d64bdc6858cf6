.subckt pa_core VDD VSS PD MODE1 MODE0 IBIAS G3 DRV D G1 MID

******** SWITCH PAIR ********

* THIN-OXIDE SWITCH
* 750 um in 150 fingers of 5 um: 1.5 ohm at ss 105 C, 1 pF of gate for the driver tank
xm1 MID G1 VSS VSS sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=793.5 ps=804.1

* THICK-OXIDE COMMON GATE
* 1600 um in 160 fingers of 10 um: wide enough that M2 does not saturate under the
* 50 mA peak at ss 105 C and 1.7 V, its drain capacitance is part of the shunt C
xm2 D VC2 MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=160 ad=232 as=234.9 pd=1646.4 ps=1667

******** DRIVER PAIR ********

* GATE SHUNT
* 125 ohm to the bypassed bias node: holds the gate near 0.5 V amplitude from 0 dBm
xrsh G3 VB3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.92

* COMMON SOURCE
* 64 um in 32 fingers of 2 um, the mirror diode's finger, at about 0.53 mA quiescent. Wide
* and lightly biased: the 0.5 V drive sets the switch drive at ss 105 C, and the low bias
* keeps the small-signal gain, and so K at ff -40 C, down.
xm3 n3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* CASCODE
* 110 um thick oxide: the drain rides about 1 V above the supply. At the current peaks M3
* goes into triode (0.2 V across it at ff 105 C), which limits the swing on the switch gate.
xm4 DRV VC4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127

******** BIAS AND POWER-DOWN ********

* SUPPLY FILTER
* 8 x 129 ohm = 16 ohm: small drop when VC2 charges on release
xrf1 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf2 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf3 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf4 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf5 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf6 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf7 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrf8 VDD vddf VSS sky130_fd_pr__res_high_po w=5.73 l=1
* 32 units of 1.27 pF: 1.6 ohm at 2.44 GHz
xcf1 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf3 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf4 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf5 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf6 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf7 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf8 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf9 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf10 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf11 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf12 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf13 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf14 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf15 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf16 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf17 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf18 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf19 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf20 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf21 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf22 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf23 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf24 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf25 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf26 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf27 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf28 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf29 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf30 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf31 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf32 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* LOGIC SUPPLY
* The thin-oxide logic runs from 0.95 of the filtered supply, so that no 1.8 V device holds
* more than 1.81 V at VDD 1.9 V, in power-down too. 300 k draws 6 uA in power-down.
xrl1 vddf vddl VSS sky130_fd_pr__res_high_po w=0.35 l=15
xrl2 vddl logic_bleed1 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrl3 logic_bleed1 logic_bleed2 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrl4 logic_bleed2 logic_bleed3 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrl5 logic_bleed3 logic_bleed4 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrl6 logic_bleed4 logic_bleed5 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrl7 logic_bleed5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
* 16 units, 20 pF: the release delays draw about 3 pC, a droop of 0.15 V
xcl1 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl2 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl3 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl4 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl5 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl6 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl7 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl8 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl9 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl10 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl11 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl12 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl13 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl14 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl15 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl16 vddl VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* PD BUFFER
* The PD edge is slowed to about 2 ns. A 200 ps edge kicks the first inverter output about
* 0.13 V beyond its rails through the gate-drain overlap.
xrpd PD pd_slow VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xcpd pd_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* long PMOS: PD high is 1.8 V against the logic supply
xinp1 pdn pd_slow vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1 pdn pd_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the VC2 switch and the cascode pull-downs
xinp2 pdb pdn vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn2 pdb pdn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RELEASE DELAYS
* After PD falls, the biases are released about 16 ns later and VC4 about 29 ns later. Each
* ramp charges slowly through a resistor and is discharged within a few ns on PD.
xdbp1 bias_charge pdb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 27 k with 0.5 pF: 15 ns to the inverter threshold
xrdb bias_charge bias_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=26.1
xcdb bias_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* weak discharge: a fast falling ramp kicks the next inverter output below ground
xdbn1 bias_ramp pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three inverters sharpen the edge, small first to limit the crossing current
xdbp2 bias_late bias_ramp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn2 bias_late bias_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdbp3 bias_on bias_late vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbn3 bias_on bias_late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp4 bias_off bias_on vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdbn4 bias_off bias_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdcp1 vc4_charge pdb vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32 k with 1 pF: 28 ns to the inverter threshold
xrdc vc4_charge vc4_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=31
xcdc vc4_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcn1 vc4_ramp pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcp2 vc4_late vc4_ramp vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcn2 vc4_late vc4_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcp3 vc4_on vc4_late vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdcn3 vc4_on vc4_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcp4 vc4_off vc4_on vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcn4 vc4_off vc4_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOST WINDOW
* boost_n is low between the two delays. The clamps are switched by vc4_off itself, one
* gate earlier, so each window ends with a small rise rather than a fall of its bias node.
xwp1 boost_n bias_on vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 um: the feeds stop one fast gate after the clamps
xwp2 boost_n vc4_off vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* small, so the fast boost_n edge hardly kicks bias_on
xwn1 boost_n bias_on boost_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn2 boost_stack vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CASCODE GATE VC2
* Thick oxide, because in power-down the whole filtered supply stands across it. 320 um
* at 0.5 um: about 55 ohm of the 145 ohm top.
xsw2 vc2_top top_n vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
* top 85 ohm and bottom 8 k: 0.982 of the filtered supply, 4.4 ns with 30.5 pF. The top is
* 0.52 um long because the kit draws the body 0.16 um shorter than l, and it must keep 0.35 um.
xr2t vc2_top VC2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.52
xr2b VC2 vc2_foot VSS sky130_fd_pr__res_high_po w=0.69 l=15.9
* open at the low codes, so that the replica alone sets VC2. Thick oxide, because vc2_foot
* then rises to VC2.
xsb2 vc2_foot code11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 24 units, 30.5 pF. The 28 units first drawn left VC2 too slow after a kick at ss 105 C,
* where MID follows it through M2 and lost its first swing to the MID network.
xc2_1 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_2 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_3 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_4 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_5 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_6 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_7 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_8 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_9 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_10 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_11 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_12 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_13 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_14 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_15 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_16 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_17 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_18 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_19 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_20 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_21 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_22 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_23 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2_24 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 210 ohm in series with the pull-down: VC2 falls with about 10 ns
xr2p VC2 vc2_pull VSS sky130_fd_pr__res_high_po w=5.73 l=2.4
* On PD the pull-down waits for vc4_off, which rises a few ns after the biases fall. On
* release pdb lets go at once. vc4_off drives the lower device so that the stack node only
* kicks it upwards.
xpd2a vc2_pull pdb vc2_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xpd2b vc2_stack vc4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DRIVER CASCODE GATE VC4
* thick oxide for the same reason as the VC2 switch, about 400 ohm
xsw4 vc4_top vc4_off vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* top 1.1 k with the switch and bottom 75 k: 0.983 of the filtered supply, 5.5 ns with 4 pF, so a kick
* on VC4 has decayed below 10 % after 20 ns
xr4t vc4_top VC4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.3
xr4b VC4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=75
* 3 units, 3.8 pF: 17 ohm at 2.44 GHz
xc4_1 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4_2 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4_3 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 40 um: VC4 falls with about 1 ns, first on PD
xpd4 VC4 pdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* holds VC4 low until the delayed release
xhd4 VC4 vc4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH GATE BIAS
* thick oxide, about 1.6 k
xswb switch_feed bias_off vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.1 pF holds the switch drain when its gate falls, otherwise kicked 75 mV below ground
xcsf switch_feed VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 6.4 k, the switch and the replica: 125 uA, ten times the current of one finger, so about 1.9 mA in M1
* at 15 times the replica's width. A richer quiescent bias raises the small-signal gain
* until K falls below 1 at ff -40 C.
xrsb switch_feed switch_bias VSS sky130_fd_pr__res_high_po w=0.35 l=6.2
* ten fingers of M1's finger, so that its threshold matches M1 to about 2 mV
xrep switch_bias switch_bias VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* 2 units, 2 pF: carrier through Rg leaves about 25 mV here
xcsb1 switch_bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcsb2 switch_bias VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* 800 ohm: G1 follows in 2 ns, inside the boost window at every corner
xrg switch_bias G1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.26
* 2 units, 2 pF: carrier from the driver drain to the switch gate
xcc1 G1 DRV sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcc2 G1 DRV sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* thick oxide: the switch bias carries carrier through Rg, also in PD
xpsb switch_bias bias_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SWITCH BIAS BOOST
* Between the two delays a replica 12 fingers wide, fed about 135 uA, brings the switch
* bias and Cc close to the final value. The feed is thick oxide because its gate sits at
* the logic supply in PD while the bias node carries carrier.
xbsp switch_boost_top boost_n vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 6.6 k with the switch: 135 uA, the density of the replica with the clamp switch drop
xrbs switch_boost_top switch_bias VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* 12 fingers of M1's finger
xbsr switch_bias switch_bias switch_clamp VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* 40 um: 10 mV of degeneration at 500 uA
xbsw switch_clamp vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* The clamp source is pulled up after the window. Left floating, it charges slowly through
* the clamp, which drags the bias down for tens of ns. bias_on falls together with the
* biases on PD, so the clamp never holds the supply against a bias node at ground.
xrsu switch_clamp bias_on VSS sky130_fd_pr__res_high_po w=0.35 l=49

* DRIVER MIRROR
* Three fingers of M3's finger, 6 um: its threshold matches M3 to about 5 mV (sigma), and M3
* runs 10.7 times the reference at the diode's current density.
xdio IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 1 k: 75 times the bypass impedance at 2.44 GHz, and short enough for VB3 to settle
xrb IBIAS VB3 VSS sky130_fd_pr__res_high_po w=0.69 l=1.0
* 4 units, 5 pF: 13 ohm against the 125 ohm gate shunt
xcb1 VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb3 VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb4 VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xpdi IBIAS bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Thick oxide: VB3 carries about 50 mV of carrier from the gate shunt, also in PD.
xpb3 VB3 bias_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DRIVER BIAS BOOST
* 50 uA alone takes about 100 ns to charge VB3. In the window a diode of 36 fingers of M3's
* finger, fed 12 times the reference at the mirror diode's density, brings VB3 close to its
* final value.
xbdp driver_boost_top boost_n vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 1.05 k with the switch: 600 uA at the diode voltage
xrbd driver_boost_top VB3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.35
xbdr VB3 VB3 driver_boost VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02
* 40 um: 13 mV of degeneration at 600 uA
xbdw driver_boost vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrdu driver_boost bias_on VSS sky130_fd_pr__res_high_po w=0.35 l=49

******** POWER MODES ********

* MODE INPUTS
* about 200 k to VSS from each pin, so an open pin reads 0 and the logic supply feeds nothing
xrmp1a MODE1 mode1_pull1 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp1b mode1_pull1 mode1_pull2 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp1c mode1_pull2 mode1_pull3 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp1d mode1_pull3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp0a MODE0 mode0_pull1 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp0b mode0_pull1 mode0_pull2 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp0c mode0_pull2 mode0_pull3 VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
xrmp0d mode0_pull3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=47.5
* edges slowed to about 1 ns, as on PD
xrm1 MODE1 mode1_slow VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xcm1 mode1_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrm0 MODE0 mode0_slow VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xcm0 mode0_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* long PMOS: a high pin is 1.8 V against the logic supply
xmi1p mode1_n mode1_slow vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n mode1_n mode1_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p mode1_b mode1_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1n mode1_b mode1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi0p mode0_n mode0_slow vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi0n mode0_n mode0_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb0p mode0_b mode0_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0n mode0_b mode0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECODER
* mode_low is high for the codes below 11
xlop1 mode_low mode1_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlop0 mode_low mode0_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlon1 mode_low mode1_b low_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlon0 low_stack mode0_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc11p code11 mode_low vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc11n code11 mode_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code00 turns on the second gate shunt of the driver
xc0p1 code00 mode1_b code00_stack vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0p0 code00_stack mode0_b vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0n1 code00 mode1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0n0 code00 mode0_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top_hold is low at the low codes once the boost window has closed
xthp1 top_hold mode_low vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthp2 top_hold boost_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthn1 top_hold mode_low hold_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthn2 hold_stack boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* run is PD inverted once more, to spare pdn the load
xrunp run pdb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrunn run pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top_n drives the 320 um VC2 top switch: on while running at code 11, and in the boost
* window at the low codes, which charges VC2 close to its level within the window
xtnp1 top_n run vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtnp2 top_n top_hold vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtnn1 top_n run top_stack VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtnn2 top_stack top_hold VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* M2 REPLICA
* Four fingers of M2's finger set VC2 at the low codes from the code current, so that the
* output current follows the replica's by the width ratio of 40 and tracks M2's threshold.
* Four, not two: VC2's 36 pF settle through the replica's transconductance after the boost
* window, and with two fingers code 00 was still moving at the end of the level run.
xrep2 VC2 VC2 rep2_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45
xrsw rep2_source mode_low VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* VC2 SENSE AT CODE 00
* One more finger of M2 senses VC2, and its current, mirrored twice as large, is fed into the
* code mirror's diode, so a rise of VC2 cuts the replica feed by 12.5 times the finger's
* change. VC2's 36 pF then settle through about 2.5 times the replica's own transconductance,
* which the four fingers alone could reach only with four times the code current.
xsns sense_mirror VC2 sense_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one finger of the replica switch, at its current density
xsnw sense_source code00 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the density of the code mirror diode, so the pair matches it in threshold and drop
xsnd sense_mirror sense_mirror vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* twice the diode: a ratio of 2 with one finger gives the loop gain of 3, more only raises
* the current
xsno code_sum sense_mirror vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DRIVER CUT
* At code 00 a second shunt halves the gate swing of M3, which sets most of the driver current.
* The switch drive of M1 then falls too, which the higher codes cannot spare. At every low code
* the mirror diode is three times as wide, so VB3 falls, and the code current with it. The shunt returns through a MIM to a switch at VSS, because a
* switch at VB3 sees too little gate drive from the logic supply. Four 20 um units make the
* 3.2 pF, because the kit's MIM stops at 30 um.
xrsl1 G3 g3_shunt VSS sky130_fd_pr__res_high_po w=5.73 l=0.92
xrsl2 G3 g3_shunt VSS sky130_fd_pr__res_high_po w=5.73 l=0.92
xcsh_1 g3_shunt g3_return sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsh_2 g3_shunt g3_return sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsh_3 g3_shunt g3_return sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsh_4 g3_shunt g3_return sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xssh g3_return code00 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=91.6 ps=100.76
xdil IBIAS IBIAS diode_low VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xdls diode_low mode_low VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* CODE CURRENT
* Fingers of the mirror diode's finger, about 5 uA each at the low codes: eleven always,
* fifteen more at code 01 and thirty-four more at code 10, mirrored 6.25 times into the replica.
* At code 00 thirty-two more make up for the current that the VC2 sense feeds back, with
* code 00 about 0.15 dB lower than before, which pays for the sense branch.
xcm00 code_base IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
xcm01 code_a IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
xcm10 code_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=34 ad=9.86 as=10.44 pd=77.86 ps=82.44
xcm0s code_c IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xcsa code_a mode0_b code_base VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsb code_b mode1_b code_base VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xcsc code_c code00 code_base VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* Thick oxide, because with the code current off code_sum rises to the filtered supply. Wide,
* so that it stays in triode: as a cascode its gate on the slow logic supply would set the
* drain voltage of the short mirror fingers, and with it the code current.
* Its gate swings to the filtered supply, because the logic supply creeps for about 300 ns
* after release, and from it the drain voltage of the mirror fingers.
xlhp mode_low_hv code11 vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlhn mode_low_hv code11 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsl code_sum mode_low_hv code_base VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=24.65 pd=164.64 ps=174.93
* thick oxide: in power-down VC2 is at ground under the supply
xcpdi code_sum code_sum vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 6.25 times the diode, for the replica's four fingers at the density that two had at 4
xcpo VC2 code_sum vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=25 ad=36.975 as=36.975 pd=262.395 ps=262.395

.ends pa_core
