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

Printed by doc/datasheet_table.py from build/signoff/pa/spec/values.csv of the CI run of commit 031620d (make test on a clean clone).
That run took 20 min 19 s of wall time on 8 cores, with the machine to itself (README,
Results and sign-off). Every transient of this datasheet ran with reltol 1e-4 and a 5 ps
largest step, as every configuration sets (design notes, Step dependence of the extracted
core).

====================================================  =========  =========  =========  =====  ====================
Parameter                                             Min        Typ        Max        Unit   Source
====================================================  =========  =========  =========  =====  ====================
Pout, VDD 1.7 V, 2.405 to 2.48 GHz                    10.66      11.97      12.46      dBm    extracted core
Pout, VDD 1.9 V, lowest over the band                 12.35      13.31      13.66      dBm    extracted core
Pout, VDD 1.9 V, highest over the band                12.72      13.47      13.8       dBm    extracted core
PAE, VDD 1.7 V                                        35.15      40.22      41.28      %      extracted core
PAE, VDD 1.9 V                                        37.69      41.34      41.83      %      extracted core
Pout at 2.44 GHz after PD release, corner supply      10.94      12.79      13.66      dBm    extracted core
Second and third harmonics, tt, 2.405 to 2.48 GHz     -32.1      -32.1      -32.1      dBc    extracted core
DC power, tt, 1.8 V, 2.44 GHz (8 samples)             43.6       43.76      44.05      mW     extracted core
Supply current without drive, tt (8 samples)          2.917      2.972      3.069      mA     extracted core
Supply current in power-down                          4.87       5.814      7.353      uA     extracted core
Rollett K, 1 to 10 GHz, quiescent                     2.354      3.698      4.805             extracted core
B1, 1 to 10 GHz, quiescent                            0.09595    0.09912    0.1033            extracted core
Rollett K at ff_cold (8 samples)                      1.877                 2.599             extracted core
Largest voltage on a 1.8 V device, ff_hot             1.836                 1.836      V      extracted core
Largest drain to source on a 5 V device, ff_hot       3.015                 3.015      V      extracted core
Largest gate voltage on a 5 V device, ff_hot          2.285                 2.285      V      extracted core
Ringing left 20 ns after a kick                       0.02101    0.05271    0.08541           extracted core
Model Pout, VDD 1.7 V, over the band                  11.05      12.34      12.79      dBm    model
Model PAE                                             35.28      41.2       42.27      %      model
Model Pout against the extracted netlist, tt          0.301      0.301      0.301      dB     model
====================================================  =========  =========  =========  =====  ====================

The harmonics are judged at tt only. At ss_cold, ff_hot and ff_cold they exceed -30 dBc.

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

Printed by doc/datasheet_table.py --modes from build/signoff/pa/spec/values.csv of the CI run of commit 031620d (make test on a clean clone). Every figure is from the extracted core, at 2.44 GHz and the corner's supply.

====  ========  ==========  ==========  ==========
Code  Corner    Pout (dBm)  PDC (mW)    PAE (%)
====  ========  ==========  ==========  ==========
11    tt        12.79       43.77       41.18
11    ss_hot    10.94       31.8        35.87
11    ss_cold   12.4        39.49       41.51
11    ff_hot    12.7        45.89       38.42
11    ff_cold   13.66       52.77       42.15
10    tt        9.197       32.29       22.64
10    ss_hot    7.573       24.74       19.07
10    ss_cold   6.789       24.83       15.2
10    ff_hot    10.34       38.26       25.68
10    ff_cold   9.893       38.76       22.59
01    tt        6.339       25.05       13.19
01    ss_hot    5.116       19.93       11.28
01    ss_cold   3.54        18.85       6.682
01    ff_hot    7.939       30.3        17.23
01    ff_cold   6.87        29.39       13.15
00    tt        0.2276      13.77       0.3907
00    ss_hot    -1.285      11.02       -2.324
00    ss_cold   -1.316      11.86       -2.205
00    ff_hot    0.1836      14.21       0.304
00    ff_cold   1.009       16.18       1.615
====  ========  ==========  ==========  ==========

Spread of Pout over the corners

====  ================  ================  ==========
Code  Lowest (dBm)      Highest (dBm)     Spread (dB)
====  ================  ================  ==========
11    10.94 ss_hot      13.66 ff_cold     2.73
10    6.789 ss_cold     10.34 ff_hot      3.56
01    3.54 ss_cold      7.939 ff_hot      4.4
00    -1.316 ss_cold    1.009 ff_cold     2.32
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
output of about 1 mW. At code 00 VC2 is held by the replica and a sense of one M2 finger,
and after a kick it keeps 0.006 (ff_cold) to 0.054 (ss_hot) of the kick 20 ns later, against
0.1 in the row mode_ring_00 (same CI run).

The model follows the codes within 0.80 dB at tt, where the row model_code_error judges it
(CI run of 031620d), and within 0.63 dB at ss_hot, 0.63 dB at ss_cold, 1.02 dB at ff_hot
and 1.05 dB at ff_cold, where nothing judges it (bench model_codes of make datasheet-runs on
the same commit).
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

Printed by doc/datasheet_table.py --rugged from build/signoff/pa/spec/values.csv of the CI run of commit 031620d (make test on a clean clone). Every figure is from the extracted core.

=====  ========  ========  ========  ========  ============  ================  ========
Phase  Load power (dBm)    DC power (mW)       Largest voltage, worse corner (V)
-----  ------------------  ------------------  ----------------------------------------
deg    ff_hot    ff_cold   ff_hot    ff_cold   1.8 V device  5 V drain-source  5 V gate
=====  ========  ========  ========  ========  ============  ================  ========
0      8.58      9.367     51.23     55.19     1.836         4.623             3.871
45     6.599     6.98      31.6      34.67     1.836         4.462             3.737
90     5.47      5.898     23.27     27.23     1.836         3.832             3.048
135    5.496     5.957     25.4      27.72     1.836         3.426             2.682
180    6.529     7.163     33.81     34.47     1.836         4.258             3.487
225    8.378     9.684     54.06     56.57     1.836         5.337             4.536
270    9.454     12.19     75.56     100.3     1.836         4.523             3.646
315    9.815     12.34     70.72     93.62     1.836         2.973             2.059
=====  ========  ========  ========  ========  ============  ================  ========

The cascode takes the mismatch. M2 sees at most 5.34 V from drain to source and its gate
4.54 V against another terminal, at ff_cold and 225 degrees, against 10.5 and 5.5 V. The
MID coil lets MID swing further than before, so the gate figure rose from 3.48 V in the CI
run of 0646d0a. The largest voltage on a 1.8 V device is 1.84 V, drain to body on a PMOS of
the mode decoder (xc0p1) 0.3 ns into the run, as the supply comes up, the same at every
phase. The capacitive loads draw the most DC power, up to 100.3 mW at ff_cold and
270 degrees.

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

Each budget comes from one transient at tt, 1.8 V and 2.44 GHz, settled, on the extracted
core, both on the cells of commit 031620d with reltol 1e-4 and a 5 ps largest step: pa_top
from the budget bench of extra/datasheet.toml (``make datasheet-runs``), and pa_diff_top
from the diff_budget bench of extra/diff_corners.toml (``make diff-corners``). The
switch pair is measured as the power into the core's D pin less the power out of its MID
pin, split by the switch gate against the threshold of one M1 finger (0.708 V). In the
differential IP each half is measured against its own core ground and the two are summed.
The coil losses are each coil's current through its series resistance. The column headed
before is the budget that this datasheet gave before the MID coil and the redraw of M2 (the
same bench in make datasheet-runs, on the first drawn M2, with the reltol of that time).

Single-ended IP (mW):

=============================================== ============ ==========
Item                                            before       031620d
=============================================== ============ ==========
DC power from the supply                        48.31        43.75
Output power at the carrier                     18.74        19.02
Harmonics in the load                           in the last  0.02
                                                line
Switch pair, gate above threshold (conduction)  1.37         1.62
Switch pair, gate below threshold (switching)   13.62        7.90
Feed coil Lf                                    6.27         5.75
Series coil Lx                                  0.89         1.09
Match coil Lm                                   1.61         1.97
MID coil                                        none         0.37
Driver coil Ld                                  0.89         0.94
Driver, rest of its branch                      3.13         3.04
Bias and reference                              0.69         0.74
Drain-to-gate feedback                          0.72         0.83
Supply damping and bond resistors               0.23         0.23
Not assigned (MIM loss, trap)                   0.14         0.24
PAE (Pin as delivered into RFIN)                36.7 %       41.2 %
=============================================== ============ ==========

Differential IP, commit 031620d (mW):

=============================================== ==========
Item                                            mW
=============================================== ==========
DC power from the supply                        91.97
Output power at the carrier                     39.41
Harmonics in the load                           0.02
Switch pairs, gate above threshold              12.08
Switch pairs, gate below threshold              7.80
Balun primary, both halves                      13.80
Balun secondary                                 3.84
Tap feed coil                                   0.71
2 f0 trap coil across the drains                0.90
3 f0 trap coil                                  0.23
MID coil from MIDA to MIDB                      0.72
Driver coils, both halves                       1.92
Drivers, rest of their branches                 5.70
Bias and reference                              1.47
Drain-to-gate feedback, both halves             1.86
Damping, bonds and the VSS strap between cores  0.93
Not assigned                                    0.58
PAE (Pin 2 mW)                                  40.7 %
=============================================== ==========

In the differential IP the drains turn on at 1.80 V (half A) and 1.92 V (half B), lower than
single-ended, so the switching loss of both halves together (7.8 mW) is no more than that of
the single core. The switch pairs lose more while on, 6.0 mW a half against 1.6 mW
single-ended, which we have not traced yet. The primary is the largest loss, as Lf is
single-ended.

PAE is 41.2 % single-ended as the run measures it, with 0.95 mW delivered into RFIN, against
36.7 % before the MID coil and the redrawn M2. The switching loss fell from 13.6 to 7.9 mW:
the MID coil returns MID's charge (0.37 mW lost in the coil), and the redrawn M2 puts less
charge on the drain. The drain is still at 2.50 V when the switch turns on. Half C V^2 f
gives 6.3 mW with the capacitance above the drain peak (0.83 pF) and 7.9 mW with the
effective capacitance over the whole off interval (1.03 pF), against 9.3 and 14.9 mW before.
Conduction costs 1.6 mW. The feed coil Lf is now the largest loss after the switch pair, and
it keeps its share at any load, so a higher PAE needs a feed of higher Q rather than more
tuning.

The model's own split differs. Its PDC at tt and 2.44 GHz is 45.3 mW against 43.8 mW on
transistors (model and func benches, CI run of 031620d), because its quasi-static tables of
M1 and M2 carry no charge in their channels and its block runs take VSS as ideal ground.

Input match
-----------

The return loss at RFIN is 12.6 to 13.5 dB over the band at the quiescent point (s11 bench of
extra/datasheet.toml, sp analysis, extracted core, make datasheet-runs on commit 031620d).
Under drive at 2.44 GHz the input impedance is 46.9 - j20.4 ohm, 13.6 dB of return loss
(budget bench, fundamental of the voltage and current at RFIN, same run).

Area
----

The drawn core is 1167 x 382 um, 0.446 mm2. The MIMs outside the core (27 units in pa_top,
pa_outnet and pa_midnet) take 0.182 mm2 with 2 um around each plate. The seven coils, drawn
as square top-metal spirals for Q = 10 sized by the modified Wheeler formula with 30 um of
clearance (outer sides 132 to 197 um), take about 0.374 mm2. The whole single-ended IP is
about 1.00 mm2 before pads and routing (extra/datasheet_area.py in make datasheet-runs, an
estimate from the netlists).

Differential version
--------------------

pa_diff_top places the drawn core twice, in antiphase, on either side of an integrated
transformer balun, and delivers at least 13 dBm at tt into a single-ended 50 ohm port from
0 dBm available on each of two inputs (100 ohm differential). PD, MODE1, MODE0, IBIAS
(100 uA, shared by both mirrors), VDD and VSS are joined. Each half keeps the input match,
driver tank and drain-to-gate feedback of the single-ended IP. The centre tap feeds both
drains, a trap across the drains shorts their differential 2 f0, a series trap from RFOUT to
the cold end shorts 3 f0, and one coil from MIDA to MIDB returns the charge of the MID nodes'
differential swing.

::

   RFINP ─ Cin ─ Lin ─┬─ pa_core A ── DA ──┬──────── Lp1 ═╗      ┌── RFOUT ─┬─ 3 f0 trap ─┐
                      Cp                   ├ 2 f0 trap    ║   Ls ═╣         1.4 pF         │
   VDD ─ 0.2 nH ─┬─ CT (2.7 pF to VSS) ────┤ (8 nH,       ║      │         │              │
                9 pF                       │  147 fF)     ║      └── RFGND ─┴──────────────┘
   RFINN ─ Cin ─ Lin ─┬─ pa_core B ── DB ──┴──────── Lp2 ═╝          (own bond to the board)
                      Cp
   MIDA ─ Lmid 4.4 nH ─ MIDB

The balun (cells/balun.spice) is a one-turn primary split at its far side by the centre tap
and a one-turn secondary stacked under it. Every winding has a series resistance for Q = 10
at 2.44 GHz, held constant over frequency as in the coil model.

=========================== ==================================================
Element                     Value
=========================== ==================================================
Primary halves              1.9 nH each (PA to CT, CT to PB), coupled at
                            k12 = -0.1 (one turn). Two interleaved turns would
                            couple at about +0.3.
Secondary (RFOUT to RFGND)  1.4 nH, 0.75 to the whole primary, so 0.50 to each
                            half
Interwinding capacitance    150 fF, as 75 fF from PA to RFOUT and 75 fF from PB
                            to RFGND, the ends that lie side by side
Secondary tuning            1.4 pF from RFOUT to RFGND
Centre tap                  0.2 nH feed from VDD, 2.7 pF to VSS, 9 pF at the
                            feed's supply end
=========================== ==================================================

RFGND is the secondary's cold end, bonded on its own to the board's ground and never joined
to VSS on the die. The design assumes 1 nH and 0.1 ohm for that bond, as the benches do. The
two drive sources are returned to die VSS, as an on-chip pre-driver would drive them.

In the CI run of commit 031620d (signoff/pa_diff.toml, extracted core, README, Results and
sign-off) the differential IP gave, at tt, 1.8 V and 2.44 GHz: 15.96 dBm after PD release
and 40.7 % PAE (Pin 2 mW), 92.0 mW of DC power, H2 at -42.6 dBc and H3 at -41.6 dBc, H2 at
-41.7 dBc in the worst of 8 mismatch samples of both cores, code 00 13.26 dB below code 11,
and the model within 0.65 dB of the transistors. With RFINN 1 dB weaker and 10 degrees late
the larger of H2 and H3 was -33.3 dBc, and the coil from MIDA to MIDB carried 0.60 mA of DC.
At ss_hot and 1.7 V it gave 13.36 to 15.07 dBm over the band with at least 32.6 % PAE
(rows diff_pout_1v7 and diff_pae, tt and ss_hot).

The corners below come from ``make diff-corners`` (extra/diff_corners.toml, extracted core,
run on the cells of commit 031620d, outside CI). That configuration judges the figures of
the sign-off rows at the corners that signoff/pa_diff.toml leaves out, and it ended SIGNOFF
FAIL on the misses listed after the tables. Pout and PAE are the least over the band at
1.7 V, Pout 1.9 V is the highest over the band, and harmonics the larger of H2 and H3 over
the band at 1.7 V. PDC and H2 are at 2.44 GHz and the corner's supply.

=========  ==========  ==========  =========  =========  ==========  =========
Corner     Pout 1.7 V  Pout 1.9 V  PAE 1.7 V  PDC (mW)   H2 (dBc)    H2, H3
           (dBm)       highest     (%)                               1.7 V (dBc)
=========  ==========  ==========  =========  =========  ==========  =========
tt         15.07       16.68       39.3       92.0       -42.6       -38.2
ss_hot     13.36       15.72       32.6       64.0       -37.5       -28.4
ss_cold    15.37       17.02       40.3       82.0       -40.7       -25.9
ff_hot     14.34       16.01       34.0       100.0      -31.5       -30.3
ff_cold    15.85       17.20       41.3       115.8      -30.6       -29.6
=========  ==========  ==========  =========  =========  ==========  =========

Ruggedness at 10:1, as for the single-ended IP (rugged bench of the differential IP, both PD
edges, 2.44 GHz, VDD 1.9 V). The voltages are the worse of ff_hot and ff_cold and of the two
halves.

=====  ========  ========  ========  ========  ============  ================  ========
Phase  Load power (dBm)    DC power (mW)       Largest voltage, worse corner (V)
-----  ------------------  ------------------  ----------------------------------------
deg    ff_hot    ff_cold   ff_hot    ff_cold   1.8 V device  5 V drain-source  5 V gate
=====  ========  ========  ========  ========  ============  ================  ========
0      9.31      9.95      51.3      60.3      1.836         3.951             3.044
45     8.67      9.22      53.8      58.0      1.836         4.542             3.822
90     9.01      9.65      68.7      69.4      1.836         5.313             4.555
135    10.21     11.24     98.0      97.8      1.836         5.821             4.985
180    11.64     13.90     139.3     161.6     1.836         5.673             4.789
225    12.50     15.68     150.3     216.4     1.836         4.022             3.227
270    12.99     14.87     123.2     157.9     1.836         3.958             2.819
315    11.08     12.02     74.3      88.8      1.836         3.798             2.953
=====  ========  ========  ========  ========  ============  ================  ========

Every voltage stays within the kit's limits, the 5 V gate with the least margin (4.98 V
against 5.5 V at ff_cold and 135 degrees). The DC power reaches 216 mW at ff_cold and
225 degrees, the current that the layout notes check the straps against.

Recorded comparisons and sensitivities (same run):

- Drive returned at the board instead of die VSS: 15.96 dBm and H2 -40.2 dBc at tt,
  13.77 dBm and H2 -35.8 dBc at ss_hot.
- Balun with its primary halves coupled at +0.3 (two interleaved turns) instead of -0.1:
  13.90 dBm and 35.4 % least over the band at 1.7 V at tt, 12.36 dBm and 28.5 % at ss_hot.
  The one-turn primary is kept.
- RFGND bond of 0.2 nH and 0.05 ohm instead of 1 nH and 0.1 ohm: H2 rose to -36.6 dBc at tt,
  and to -29.1 dBc with the unbalanced drive. The design assumes the 1 nH bond of the
  benches, and a lower bond needs the 2 f0 trap retuned.
- Drive imbalance, RFINN weaker and later than the antiphase of RFINP, at tt: H2 is set by
  the phase error and hardly by the amplitude. It reads -42.6 to -45.0 dBc in phase,
  -39.0 to -40.9 dBc at 5 degrees, -33.3 to -33.9 dBc at 10 degrees and -26.7 to
  -26.9 dBc at 20 degrees, for 0 to 2 dB of amplitude error. H2 holds the -40 dBc of
  diff_h2 up to 2 dB of amplitude error and about 4 degrees of phase error. The row
  imbalance_h2 of make diff-corners, which asks for -40 dBc up to 10 degrees, is missed.
- Misses of this run against the sign-off limits, all at corners or conditions where no
  row of the specification applies: the larger of H2 and H3 over the band (at most -30 dBc
  at tt) reads -25.9 to -30.3 dBc at ss_hot, ss_cold, ff_hot and ff_cold, H2 at 2.44 GHz
  (at most -40 dBc at tt) reads -30.6 to -37.5 dBc at ss_hot, ff_hot and ff_cold, and the
  board-returned drive, the short RFGND bond and the imbalance read as above.

.. figure:: datasheet_variants.png

   Pout and PAE over the band of both variants at tt and ss_hot, extracted core
   (single-ended pout bench of the CI run of 031620d, differential diff_pout bench of
   make diff-corners).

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
  fast and hot. The stress bench reads 1.84 V on the worst 1.8 V device and 3.02 V drain to
  source on M2 (extracted core, ff_hot, CI run of 031620d).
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
  1.03 pF effective (0.83 pF with the switch fully off) against the 0.64 pF that 0.685 /
  (omega R) allows at the 69 ohm series load the final drain sees. Zero-voltage switching with
  1.03 pF would need 43 ohm, which gives 39 mW by 0.5768 VDD^2 / R at 1.7 V (choke feed) or
  91 mW by 1.365 VDD^2 / R (finite feed), beyond the 90 mW limit on DC power (budget bench,
  extracted core, make datasheet-runs on commit 031620d). The drain peaks at 3.82 V at tt and
  1.8 V, 2.1 VDD, not 3.56 VDD.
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
Drain load             110 ohm (L-match 3.57 nH, 650 fF)  about 69 ohm series load (L-match
                                                          0.49 pF, 2.3 nH with a 3 f0 tank)
M1, M2                 360 um, 812 um (M2 at most 218 um  750 um, 1600 um
                       within 109 fF)
Feed                   36 nH RF choke, 0.49 V of drop     Lf 4.4 nH finite feed
Shunt capacitance      109 fF (choke), 406 fF (finite     0.83 to 1.03 pF, from the devices
                       feed)
Drain waveform         class E, peak 3.56 VDD             hard-switched, 0.10 to 3.82 V at tt
Pout at ss_hot, 1.7 V  about 6 dBm (estimate)             10.66 dBm (extracted, CI 031620d)
====================== ================================== ====================================

The first-cut column is the plan's RFC class-E sizing with the corrections that the design
review found: M2 limited by the 109 fF budget and the choke drop counted in full, so about
6 dBm rather than the 9.2 dBm first quoted.

Model
-----

model/pa_model.sv gives Pout, PAE, DC power and harmonics against VDD, temperature and
frequency, and follows PD with the measured wake-up. Its parameters come from block runs at
each corner (README, Model). The MID network enters it through its response at each harmonic
from an AC run of that network alone. In the CI run of commit 031620d it compares with the
extracted core as below. At tt the comparison is at the corner's 1.8 V and 2.405, 2.44 and
2.48 GHz (model_pout, 0.30 dB against the limit of 1 dB). The other columns compare the
model's own rows at 1.7 V with pout_1v7 and pae on transistors.

=========  ===================  ======================  ================  ==================
Corner     Pout 1.7 V, model    Pout 1.7 V, extracted   PAE, model        PAE, extracted
=========  ===================  ======================  ================  ==================
tt         12.34 dBm            11.97 dBm               41.2 %            40.2 %
ss_hot     11.05 dBm            10.66 dBm               35.9 %            35.1 %
ss_cold    12.49 dBm            12.29 dBm               42.3 %            41.3 %
ff_hot     11.78 dBm            11.26 dBm               35.3 %            35.3 %
ff_cold    12.79 dBm            12.46 dBm               39.7 %            40.2 %
=========  ===================  ======================  ================  ==================

The model reads 0.2 to 0.5 dB high and its PAE up to 1 point high. Its tables of M1 and M2
are quasi-static, so the charge in M2's channel and the turn-off tail of M1 are missing from
the switching loss, and its block runs take VSS as ideal ground, while die VSS swings about
80 mV on the 0.2 nH ground bond of the benches. At ff_hot and ff_cold the 1.7 V figures are
extrapolated from block runs at 1.9 V (the switch-gate waveform and the bias currents). The
planted fault with M1 drawn at L 0.5 um takes the model's Pout at 1.7 V to -6.1 to 5.3 dBm
over the corners (-6.1 dBm at ss_hot), so model_pout_1v7 fails at all five (faults check of
the same CI run).
