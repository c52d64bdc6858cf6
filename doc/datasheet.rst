pipcasc datasheet
=================

pipcasc is a 2.4 GHz power amplifier for the IEEE 802.15.4 transmitter of a low-power radio
on SKY130. It takes the carrier at 0 dBm from a 50 ohm source and delivers at least 10 dBm
into 50 ohm from 2.405 to 2.48 GHz, from one supply of 1.7 to 1.9 V, at -40 to 105 C.

The output stage is a cascode: a thin-oxide nfet_01v8 switch (M1, 750 um) under a
thick-oxide nfet_g5v0d10v5 in common gate (M2, 1600 um), which takes the drain swing. A tuned
cascode driver (M3 under M4) switches M1 from a DC-blocked sine on one supply. The bias is on
chip: a replica of M1 sets the switch-gate level, a mirror of the 50 uA reference biases M3,
and switched res_high_po dividers bypassed by MIMs set the cascode gates. PD turns the stage
off in order. The output network (pa_outnet) holds a 4.4 nH finite feed, a series network, an
L-match to 50 ohm, a tank at 3 f0 across the match coil and a trap at 2 f0 at RFOUT. A coil
from the cascode's middle node MID through a MIM to ground (pa_midnet) returns MID's charge
each cycle. Every coil is a lumped model with Q = 10 outside the drawn core.

Block diagram
-------------

::

    VDD ─┬─ Rd ─┬── Ld ──┐              ┌── Lf ──┐
         │     Cd        │              │        VDD, 80 pF at the foot
         │               │ DRV          │ D
   RFIN ─ Cin ─ Lin ─┬─┤M3   M4├─┴─ Cc ─┬─┤M1   M2├─┴─ Lx ─ C0 ─┬─ Lm ─┬─ RFOUT (50 ohm)
                    Cp   │     VC4       │      VC2      │        Cm  ║Ct  Ctrap
              Rsh to VB3 │          Rg to switch bias    │        │        Ltrap
                         VSS             └── Cfb ─ Rfb ──┘        VSS      VSS
                                            MID ─ Lmid ─ Cmid ─ VSS (pa_midnet)
        ╰──────────────── pa_core (drawn) ───────────────────╯╰──── pa_outnet ────╯

Ct is the 0.22 pF across Lm that opens the series arm at 3 f0. Ctrap (0.22 pF) and Ltrap
(4.75 nH) short RFOUT at 2 f0. Lmid (3.4 nH) and Cmid (7.3 pF) sit outside the core, with
30 fF of route at MID. The feedback Rfb and Cfb (3 kohm, 2 pF) is part of pa_outnet.

Ports
-----

====== ========= ================================= ===========================================
Port   Direction Level                             Function
====== ========= ================================= ===========================================
RFIN   input     0 dBm available from 50 ohm       carrier, 2.405 to 2.48 GHz
RFOUT  output    at least 10 dBm into 50 ohm       to the antenna or balun
VDD    supply    1.7 to 1.9 V                      both stages and the bias
VSS    ground    0 V                               substrate and return
PD     input     1.8 V CMOS, high is power-down    turns both stages and the bias currents off
MODE1  input     1.8 V CMOS, 200 kohm to VSS       power code, high bit; open reads 0
MODE0  input     1.8 V CMOS, 200 kohm to VSS       power code, low bit; open reads 0
IBIAS  input     50 uA into the pin                reference of the driver mirror
====== ========= ================================= ===========================================

Electrical characteristics
--------------------------

Printed by doc/datasheet_table.py from build/signoff/pa/spec/values.csv of the CI run of commit 0646d0a (make test on a clean clone).

That run took 24 min 20 s of wall time on 8 cores, with the machine to itself (README,
Results and sign-off).

====================================================  =========  =========  =========  =====  ====================
Parameter                                             Min        Typ        Max        Unit   Source
====================================================  =========  =========  =========  =====  ====================
Pout, VDD 1.7 V, 2.405 to 2.48 GHz                    10.77      11.95      12.57      dBm    extracted core
Pout, VDD 1.9 V, lowest over the band                 12.39      13.28      13.79      dBm    extracted core
Pout, VDD 1.9 V, highest over the band                12.63      13.41      13.84      dBm    extracted core
PAE, VDD 1.7 V                                        32.02      35.86      38.18      %      extracted core
PAE, VDD 1.9 V                                        33.66      36.07      37.94      %      extracted core
Pout at 2.44 GHz after PD release, corner supply      11.01      12.75      13.83      dBm    extracted core
Second and third harmonics                            -37.33     -37.33     -37.33     dBc    extracted core
DC power, 1.8 V, 2.44 GHz (8 samples)                 47.96      48.33      48.6       mW     extracted core
Supply current without drive (8 samples)              2.797      2.961      3.068      mA     extracted core
Supply current in power-down                          4.905      5.838      7.401      uA     extracted core
Rollett K, 1 to 10 GHz, quiescent                     2.173      2.806      4.383             extracted core
B1, 1 to 10 GHz, quiescent                            0.07784    0.0803     0.08363           extracted core
Rollett K at ff_cold (8 samples)                      1.945                 2.367             extracted core
Largest voltage on a 1.8 V device, ff_hot             1.843                 1.843      V      extracted core
Largest drain to source on a 5 V device, ff_hot       2.767                 2.767      V      extracted core
Largest gate voltage on a 5 V device, ff_hot          2.027                 2.027      V      extracted core
Ringing left 20 ns after a kick                       0.02627    0.05895    0.0948            extracted core
Model Pout, VDD 1.7 V, over the band                  11.29      12.39      12.93      dBm    model
Model PAE                                             35         39.27      41.88      %      model
Model Pout against the extracted netlist, tt          0.3407     0.3407     0.3407     dB     model
====================================================  =========  =========  =========  =====  ====================

Power modes
-----------

MODE1 and MODE0 set four output levels. Code 11 is full power, on which every other figure of
this datasheet is taken. At codes 10, 01 and 00 the VC2 divider is opened and VC2 comes from a
replica of four M2 fingers fed a current that the code sets, so that each level follows M2's
own threshold over the corners; the IBIAS mirror diode is three times as wide, which lowers
VB3 and the driver current; and at code 00 a second gate shunt halves the gate swing of M3.
An open MODE pin reads 0. PD overrides the code. Each level was run with its code held from
the start and PD released at 20 ns (level bench, benches/level_bench.py running
benches/level.sp), at 2.44 GHz and the corner's supply (1.8 V at tt, 1.7 V at ss, 1.9 V at
ff).

Printed by doc/datasheet_table.py --modes from build/signoff/pa/spec/values.csv of the CI run of commit 0646d0a (make test on a clean clone). Every figure is from the extracted core, at 2.44 GHz and the corner's supply.

====  ========  ==========  ==========  ==========
Code  Corner    Pout (dBm)  PDC (mW)    PAE (%)
====  ========  ==========  ==========  ==========
11    tt        12.75       48.77       36.61
11    ss_hot    11.01       35.61       32.66
11    ss_cold   12.37       43.38       37.48
11    ff_hot    12.75       51.43       34.7
11    ff_cold   13.83       59.69       38.78
10    tt        9.923       35.28       25.01
10    ss_hot    8.264       27.74       20.57
10    ss_cold   7.405       26.76       16.82
10    ff_hot    10.99       40.23       28.77
10    ff_cold   10.81       40.41       27.32
01    tt        6.932       27.12       14.51
01    ss_hot    5.736       22.26       12.34
01    ss_cold   3.991       19.97       7.546
01    ff_hot    8.726       32.46       19.89
01    ff_cold   7.721       30.68       16.03
00    tt        0.5138      14.41       0.8717
00    ss_hot    -0.8665     11.95       -1.514
00    ss_cold   -2.379      11.37       -3.711
00    ff_hot    1.605       15.92       2.808
00    ff_cold   1.471       16.34       2.467
====  ========  ==========  ==========  ==========

Spread of Pout over the corners

====  ================  ================  ==========
Code  Lowest (dBm)      Highest (dBm)     Spread (dB)
====  ================  ================  ==========
11    11.01 ss_hot      13.83 ff_cold     2.81
10    7.405 ss_cold     10.99 ff_hot      3.59
01    3.991 ss_cold     8.726 ff_hot      4.73
00    -2.379 ss_cold    1.605 ff_hot      3.98
====  ================  ================  ==========

The codes lie about 3, 6 and 12 dB below code 11 at tt. Over the corners the steps spread,
because code 11 is set by the supply divider and the low codes by the replica: each code
still lies at least 1.5 dB below the one above it (row mode_gap), and code 00 stays between
-6 and 3 dBm (row mode_pout_00). At the low codes the level settles more slowly after
release than at code 11: in the boost window VB3 rises toward its code-11 value and settles
back with about 33 ns, and the code current follows it. Pout at code 00 moves by less than
0.05 dB between windows 30 ns apart from about 250 ns after release on, and still by about
0.02 dB per 30 ns at 400 ns (ngspice on the level deck, tt and ss_cold, extracted core).
PAE at code 00 is near zero or below it, because PAE counts the 1 mW of drive against an
output of about 1 mW. At code 00 VC2 is held by the replica alone, and after a kick it keeps
0.14 (ff_cold) to 0.38 (ss_hot) of the kick 20 ns later, against 0.1 in the row mode_ring_00,
which is not met (README, What is not met).

The model follows the codes within 0.87 dB at tt, where the row model_code_error judges it
(CI run of 22ebefe), and within 0.41 dB at ss_hot, 0.69 dB at ss_cold, 0.97 dB at ff_hot
and 1.32 dB at ff_cold, where nothing judges it (bench model_codes of make datasheet-runs).
It reads high at every code, most at code 00.

Ruggedness
----------

We drive RFIN with 0 dBm at 2.44 GHz and VDD 1.9 V into a 10:1 mismatch (reflection 0.818) at
eight phases, at ff_hot and ff_cold (rugged bench, benches/rugged.sp). The load is a resistor
in series with a coil or a capacitor that gives the reflection at the carrier, so 0 degrees is
500 ohm and 180 degrees is 5 ohm. Each run releases PD at 20 ns, asserts it at 110 ns and
releases it again at 150 ns. The voltages are the largest over the whole run, both PD edges
included, and the powers are taken over the last 10 carrier cycles. The rows rugged_lv,
rugged_hv_ds and rugged_hv_g hold the voltages to 1.95, 10.5 and 5.5 V at every phase.

Printed by doc/datasheet_table.py --rugged from build/signoff/pa/spec/values.csv of the CI run of commit 0646d0a (make test on a clean clone). Every figure is from the extracted core.

=====  ========  ========  ========  ========  ============  ================  ========
Phase  Load power (dBm)    DC power (mW)       Largest voltage, worse corner (V)
-----  ------------------  ------------------  ----------------------------------------
deg    ff_hot    ff_cold   ff_hot    ff_cold   1.8 V device  5 V drain-source  5 V gate
=====  ========  ========  ========  ========  ============  ================  ========
0      7.285     8.557     60.49     71.08     1.842         4.61              3.483
45     6.115     6.831     48.32     52.41     1.842         4.202             3.17
90     5.669     6.17      36.68     40.1      1.842         3.247             2.494
135    5.691     6.171     29.34     33.71     1.842         3.26              2.389
180    7.475     8.142     34.79     36.18     1.842         3.699             2.845
225    9.667     11.38     62.83     66.88     1.842         4.001             3.13
270    10.12     13.07     84.08     115.9     1.842         2.873             1.962
315    9.353     11.42     78.11     100.4     1.842         4.063             2.842
=====  ========  ========  ========  ========  ============  ================  ========

The cascode takes the mismatch. M2 sees at most 4.61 V from drain to source, at ff_cold into
500 ohm. The largest voltage on a 1.8 V device is 1.84 V, drain to body on a PMOS of the mode
decoder (xc0p1) 0.3 ns into the run, as the supply comes up, the same at every phase. The
capacitive loads draw the most DC power, up to 115.9 mW at ff_cold and 270 degrees
(9.9 - j49 ohm).

Plots
-----

.. figure:: datasheet_band.png

   Pout and PAE at 1.7 V against frequency at each corner. Lines are the model with the
   parameters of that corner, points are the extracted core (pout bench).

.. figure:: datasheet_sweeps.png

   Pout and PAE at 2.44 GHz against supply (27 C) and temperature (1.8 V), typical
   transistors. Lines are the model with the parameters of tt, points are the extracted core
   (pout bench at 1.7 and 1.9 V, and the band bench of extra/datasheet.toml at -40, 27 and
   105 C).

.. figure:: datasheet_modes.png

   Pout and DC power at 2.44 GHz against the code at each corner. Lines are the model with
   the parameters of that corner, points are the extracted core (level bench).

.. figure:: datasheet_waveforms.png

   Drain, MID and switch gate at tt, 1.8 V and 2.44 GHz over three cycles (budget bench of
   extra/datasheet.toml, extracted core).

.. figure:: pa_core_layout.png

   The drawn core, 1167 x 382 um (layout/pa_core.tcl).

Loss budget
-----------

The budget comes from one transient of pa_top at tt, 1.8 V and 2.44 GHz, settled, on the
extracted core (``make datasheet-runs``, budget bench of extra/datasheet.toml). The switch
pair is measured as the power into the core's D pin, split by the switch gate against the
threshold of one M1 finger (0.708 V). The coil losses are each coil's current through its
series resistance.

=============================================== ========
Item                                            mW
=============================================== ========
DC power from the supply                        48.31
Output power at the carrier                     18.74
Switch pair, gate above threshold (conduction)  1.37
Switch pair, gate below threshold (switching)   13.62
Feed coil Lf                                    6.27
Series coil Lx                                  0.89
Match coil Lm                                   1.61
Driver coil Ld                                  0.89
Driver, rest of its branch                      3.13
Bias and reference                              0.69
Drain-to-gate feedback                          0.72
Supply damping and bond resistors               0.23
Not assigned (MIM loss, trap, harmonics)        0.14
=============================================== ========

PAE is 36.7 % as the run measures it, with 0.96 mW delivered into RFIN. The switching loss
dominates. The drain is at 2.95 V when the switch turns on, and the charge on the drain and
MID capacitance is dumped into M1. Half C V^2 f gives 9.3 mW with the capacitance above the
drain peak (0.88 pF) and 14.9 mW with the effective capacitance over the whole off interval
(1.40 pF, which holds the turn-off tail of the channel current). Conduction itself costs
only 1.4 mW, so a larger M1 would not help.

The model's own split differs. Its PDC at tt and 2.44 GHz is 47.3 mW against 48.3 mW on
transistors, because the quasi-static tables of M1 and M2 carry no charge in their channels
and so miss part of the switching loss (model bench at tt, CI run of 22ebefe).

Input match
-----------

The return loss at RFIN is 12.5 to 13.0 dB over the band at the quiescent point (s11 bench of
extra/datasheet.toml, sp analysis, extracted core, make datasheet-runs). Under drive at 2.44 GHz the input
impedance is 47.8 - j20.4 ohm, 13.7 dB of return loss (budget bench, fundamental of the
voltage and current at RFIN, same run).

Area
----

The drawn core is 1146 x 378 um, 0.433 mm2. The MIMs outside the core (23 units in pa_top and
pa_outnet) take 0.174 mm2 with 2 um around each plate. The six coils, drawn as square
top-metal spirals for Q = 10 sized by the modified Wheeler formula with 30 um of clearance
(outer sides 132 to 243 um), take about 0.346 mm2. The whole IP is about 0.95 mm2 before
pads and routing (extra/datasheet_area.py in make datasheet-runs, an estimate from the
netlists).

Changes from the 0.13 um original
---------------------------------

The original is the single-ended cascode class-E amplifier of Design of a Power Amplifier for
a ZigBee Transceiver (F. B. R. Costa, Universidade de Brasília, 2017), chapters 5.3 and 6.2.
At 1.8 V, 2.4 GHz and -5 dBm of input it gave 16.43 dBm at 51.5 % PAE in simulation, with
spiral coils of Q about 10 and an S11 of -21.8 dB (its section 6.2.5).

- Switch and cascode. The original uses the cascode to keep the gate-to-drain voltage below
  oxide breakdown (its section 4.2). Here the switch is a thin-oxide nfet_01v8 and the
  common-gate device a thick-oxide nfet_g5v0d10v5, which takes the swing, because
  the 1.8 V device must hold no more than 1.95 V across any pair of its terminals at 1.9 V,
  fast and hot. The stress bench reads 1.81 V on the worst 1.8 V device and 2.44 V drain to
  source on M2 (extracted core, signoff sim at ff_hot).
- Driver. The original switches the stage with a class-B driver on its own 1.2 V supply with
  a 400 mV bias (its section 5.3). Here a tuned cascode of nfet_01v8 under g5v0d10v5 runs
  from the one supply of the IP, because its drain rides about 1 V above VDD. Its 5.1 nH tank
  is tuned between the passive corners.
- Bias and power-down on chip. The switch gate has its own replica bias, the driver a mirror
  of IBIAS, and the cascode gates switched dividers. PD releases them in order (biases, then
  the output cascode gate) so that no device is overstressed on either edge. Wake-up takes
  43 to 86 ns over the corners (func bench, extracted core, CI run of 22ebefe).
- Single-ended output, 0 dBm of drive and a 10 dBm target. A differential version with an
  integrated balun is built on the same drawn core (Differential version).
- Hard switching in place of zero-voltage class E. The table below sets the first cut,
  corrected, against the final values. The first cut follows the class-E equations at 110 ohm
  with phi = -32.48 degrees. With the widths that the current needs, the drain capacitance is
  1.4 pF effective (0.88 pF with the switch fully off) against the 0.63 pF that 0.685 /
  (omega R) allows at the 71 ohm series load the final drain sees. Zero-voltage switching with
  1.40 pF would need 32 ohm, which gives 52 mW by 0.5768 VDD^2 / R at 1.7 V (choke feed) or
  123 mW by 1.365 VDD^2 / R (finite feed), beyond the 90 mW limit on DC power (budget bench,
  extracted core). The drain peaks at 3.39 V at tt and 1.8 V, 1.88 VDD, not 3.56 VDD.
- Why zero-voltage switching is out of reach. Tuning MID at the carrier does not bring it
  either. Over the quarter cycle before turn-on the drain sits near 2.9 V and MID near 1 V,
  so M2 is at or below threshold and MID's capacitance is not on the drain then. The charge
  that the switch dumps is the drain's own, about 0.88 pF at 2.85 V on the first drawn core.
  With the finite feed, zero-voltage switching needs C = 0.685 / (omega R), so 0.88 pF asks
  for 51 ohm. That is an ideal 87 mW at 1.8 V and about 18.8 dBm at ff_cold and 1.9 V,
  against the 90 mW limit on DC power and the 14 dBm that the 4 dB spread allows above the
  10 dBm floor. Holding 14 dBm at 1.9 V allows at most 0.29 pF at D, while the core alone
  holds 0.23 pF of wiring at D after the redraw of M2, before M2's junction. So the
  specification's power window and the thick-oxide cascode that carries the current exclude
  zero-voltage switching. What the window allows is recovered instead: a coil returns MID's
  charge, M2 is drawn for less charge at D, and the load network is retuned within the
  window (Loss budget).

====================== ================================== ====================================
Item                   First cut at 110 ohm, corrected    Final
====================== ================================== ====================================
Drain load             110 ohm (L-match 3.57 nH, 650 fF)  about 70 ohm series load (L-match
                                                          0.67 pF, 2.13 nH with a 3 f0 tank)
M1, M2                 360 um, 812 um (M2 at most 218 um  750 um, 1600 um
                       within 109 fF)
Feed                   36 nH RF choke, 0.49 V of drop     Lf 4.4 nH finite feed
Shunt capacitance      109 fF (choke), 406 fF (finite     0.85 to 1.43 pF, from the devices
                       feed)
Drain waveform         class E, peak 3.56 VDD             hard-switched, 0.13 to 3.39 V at tt
Pout at ss_hot, 1.7 V  about 6 dBm (estimate)             10.77 dBm (extracted, CI 22ebefe)
====================== ================================== ====================================

The first-cut column is the plan's RFC class-E sizing with the corrections that the design
review found: M2 limited by the 109 fF budget and the choke drop counted in full, so about
6 dBm rather than the 9.2 dBm first quoted.

Model
-----

model/pa_model.sv gives Pout, PAE, DC power and harmonics against VDD, temperature and
frequency, and follows PD with the measured wake-up. Its parameters come from block runs at
each corner (README, Model). In the CI run of commit 22ebefe it compares with the extracted
core as below. At tt the comparison is at the corner's 1.8 V and 2.405, 2.44 and 2.48 GHz
(model_pout, 0.34 dB against the limit of 1 dB). The other columns compare the model's own
row at 1.7 V with pout_1v7 and pae on transistors.

=========  ===================  ======================  ================  ==================
Corner     Pout 1.7 V, model    Pout 1.7 V, extracted   PAE, model        PAE, extracted
=========  ===================  ======================  ================  ==================
tt         12.39 dBm            11.95 dBm               39.3 %            35.9 %
ss_hot     11.29 dBm            10.77 dBm               35.0 %            32.0 %
ss_cold    12.55 dBm            12.29 dBm               40.1 %            37.1 %
ff_hot     11.94 dBm            11.22 dBm               37.3 %            33.0 %
ff_cold    12.93 dBm            12.57 dBm               41.9 %            38.2 %
=========  ===================  ======================  ================  ==================

The model reads 0.3 to 0.7 dB high and its PAE 3 to 4 points high. Its tables of M1 and M2
are quasi-static, so the charge in M2's channel and the turn-off tail of M1 are missing from
the switching loss, and the model draws about 1.5 mW less DC power than the transistors at tt
(47.29 against 48.77 mW at 2.44 GHz, model and func benches of the same run). At
ff_hot and ff_cold the 1.7 V figures are extrapolated from block runs at 1.9 V (the switch-gate
waveform and the bias currents), which adds to the error at ff_hot. The die ground bond of
the benches (0.2 nH) is not in the model. The planted fault with M1 drawn at L 0.5 um takes
the model's Pout at 1.7 V to -7.3 dBm at ss_hot, against -7.4 dBm on transistors (signoff sim
of a faulted copy, model and pout benches, before the harmonic filter went in). In the CI run
of 22ebefe the fault takes the model's Pout at 1.7 V to -7.41 dBm at ss_hot, and all five
corners miss the row.
