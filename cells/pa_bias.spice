.subckt pa_bias VDD VSS PD IBIAS DRV G1 VB3 VC2 VC4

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
* 2 x 20 pF: 1.6 ohm at 2.44 GHz
xcf1 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcf2 vddf VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* PD BUFFER
* The PD edge is slowed to about 2 ns. A 200 ps edge kicks the first inverter output about
* 0.13 V beyond its rails through the gate-drain overlap.
xrpd PD pd_slow VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xcpd pd_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* long PMOS: PD high is 1.8 V against a 1.9 V supply
xinp1 pdn pd_slow vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1 pdn pd_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the VC2 switch and the cascode pull-downs
xinp2 pdb pdn vddf vddf sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn2 pdb pdn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RELEASE DELAYS
* After PD falls, the biases are released about 16 ns later and VC4 about 29 ns later. Each
* ramp charges slowly through a resistor and is discharged within a few ns on PD.
xdbp1 bias_charge pdb vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 27 k with 0.5 pF: 15 ns to the inverter threshold
xrdb bias_charge bias_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=26.1
xcdb bias_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* weak discharge: a fast falling ramp kicks the next inverter output below ground
xdbn1 bias_ramp pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three inverters sharpen the edge, small first to limit the crossing current
xdbp2 bias_late bias_ramp vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbn2 bias_late bias_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdbp3 bias_on bias_late vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbn3 bias_on bias_late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp4 bias_off bias_on vddf vddf sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdbn4 bias_off bias_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdcp1 vc4_charge pdb vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32 k with 1 pF: 28 ns to the inverter threshold
xrdc vc4_charge vc4_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=31
xcdc vc4_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdcn1 vc4_ramp pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcp2 vc4_late vc4_ramp vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcn2 vc4_late vc4_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcp3 vc4_on vc4_late vddf vddf sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdcn3 vc4_on vc4_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcp4 vc4_off vc4_on vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcn4 vc4_off vc4_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOST WINDOW
* boost_n is low between the two delays. The clamps are switched by vc4_off itself, one
* gate earlier, so each window ends with a small rise rather than a fall of its bias node.
xwp1 boost_n bias_on vddf vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 um: the feeds stop one fast gate after the clamps
xwp2 boost_n vc4_off vddf vddf sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* small, so the fast boost_n edge hardly kicks bias_on
xwn1 boost_n bias_on boost_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn2 boost_stack vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CASCODE GATE VC2
* 160 um at 0.2 um: 30 ohm of the 145 ohm top. At 0.15 um the switch leaked 11 uA in PD at
* ff 105 C.
xsw2 vc2_top pdb vddf vddf sky130_fd_pr__pfet_01v8 w=160 l=0.2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* top 110 ohm and bottom 8 k: 0.982 of the filtered supply, 5.5 ns with 34 pF
xr2t vc2_top VC2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.66
xr2b VC2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=15.9
* 2 x 17 pF: the Cgd of M2 leaves under 45 mV of ripple amplitude, low MIM corner included
xc2a VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=92.2 l=92.2
xc2b VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=92.2 l=92.2
* 210 ohm in series with the pull-down: VC2 falls with about 10 ns
xr2p VC2 vc2_pull VSS sky130_fd_pr__res_high_po w=5.73 l=2.4
* On PD the pull-down waits for vc4_off, which rises a few ns after the biases fall. On
* release pdb lets go at once. vc4_off drives the lower device so that the stack node only
* kicks it upwards.
xpd2a vc2_pull pdb vc2_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xpd2b vc2_stack vc4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* DRIVER CASCODE GATE VC4
xsw4 vc4_top vc4_off vddf vddf sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* top 1.1 k and bottom 75 k: 0.983 of the filtered supply, 5.5 ns with 4 pF, so a kick
* on VC4 has decayed below 10 % after 20 ns
xr4t vc4_top VC4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.57
xr4b VC4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=75
* 4 pF: 16 ohm at 2.44 GHz
xc4 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* 40 um: VC4 falls with about 1 ns, first on PD
xpd4 VC4 pdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* holds VC4 low until the delayed release
xhd4 VC4 vc4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH GATE BIAS
xswb switch_feed bias_off vddf vddf sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.1 pF holds the switch drain when its gate falls, otherwise kicked 75 mV below ground
xcsf switch_feed VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 78 k and the switch: 12.5 uA in the replica, about 1.9 mA in M1 at 150 times its width.
* A richer quiescent bias raises the small-signal gain until K falls below 1 at ff -40 C.
xrsb switch_feed switch_bias VSS sky130_fd_pr__res_high_po w=0.35 l=76
* one finger of M1
xrep switch_bias switch_bias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 pF: carrier through Rg leaves about 25 mV here
xcsb switch_bias VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 800 ohm: G1 follows in 2 ns, inside the boost window at every corner
xrg switch_bias G1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.26
* 2 pF: carrier from the driver drain to the switch gate
xcc G1 DRV sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* thick oxide: the switch bias carries carrier through Rg, also in PD
xpsb switch_bias bias_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SWITCH BIAS BOOST
* Between the two delays a replica 12 times wider, fed about 12 times harder, brings the
* switch bias and Cc close to the final value. The feed is thick oxide because its gate
* sits at the supply in PD while the bias node carries carrier.
xbsp switch_boost_top boost_n vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 6.6 k with the switch: 135 uA, the density of the replica with the clamp switch drop
xrbs switch_boost_top switch_bias VSS sky130_fd_pr__res_high_po w=1.41 l=24.8
* 12 fingers of the replica
xbsr switch_bias switch_bias switch_clamp VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* 40 um: 10 mV of degeneration at 500 uA
xbsw switch_clamp vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* The clamp source is pulled up after the window. Left floating, it charges slowly through
* the clamp, which drags the bias down for tens of ns. bias_on falls together with the
* biases on PD, so the clamp never holds the supply against a bias node at ground.
xrsu switch_clamp bias_on VSS sky130_fd_pr__res_high_po w=0.35 l=49

* DRIVER MIRROR
* 1.0 um: M3 carries 1.5 mA at 1 V drain
xdio IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 k: 75 times the bypass impedance at 2.44 GHz, and short enough for VB3 to settle
xrb IBIAS VB3 VSS sky130_fd_pr__res_high_po w=0.69 l=1.0
* 5 pF: 13 ohm against the 125 ohm gate shunt
xcb VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpdi IBIAS bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Thick oxide: VB3 carries about 50 mV of carrier from the gate shunt, also in PD.
xpb3 VB3 bias_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DRIVER BIAS BOOST
* 50 uA alone takes about 100 ns to charge VB3. In the window a diode of 12 fingers of the
* mirror diode, fed about 12 times the reference, brings VB3 close to its final value.
xbdp driver_boost_top boost_n vddf vddf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 1.05 k with the switch: 600 uA at the diode voltage
xrbd driver_boost_top VB3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.35
* 12 fingers of the mirror diode
xbdr VB3 VB3 driver_boost VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
* 40 um: 13 mV of degeneration at 600 uA
xbdw driver_boost vc4_off VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrdu driver_boost bias_on VSS sky130_fd_pr__res_high_po w=0.35 l=49

.ends pa_bias
