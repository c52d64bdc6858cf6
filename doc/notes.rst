Design notes
============

Failures met on the way, with their cause and fix. Every figure comes from ngspice, none
from a model. Each names its run and says whether it comes from the schematic or from the
extracted core (signoff's extraction of the drawn pa_core with the fingers merged, unless a
note says finger by finger). Simulated figures before "Core bench oscillated" come from the
schematic.

Class-E at 110 ohm delivered 9 dBm
----------------------------------

The first cut followed the finite-feed class-E equations at 110 ohm (Lf 5.3 nH, an 800 um M2,
L-match 3.57 nH and 650 fF), driven by an ideal 1 V sine around 0.5 V. At tt and 1.8 V it gave
9.2 dBm at 41 % drain efficiency, with a drain peak of 3.5 V instead of 3.65 VDD. This came
from an exploration deck of the output stage alone with an ideal gate drive, not committed.

- Cause: the cascode's drain capacitance is far from linear. At 3 V it is 0.3 pF, but near
  0.5 V, with M2 conducting, the capacitance of the node between M1 and M2 appears at the
  drain and the total reaches 1.9 pF. The effective shunt capacitance is two to three times
  the 406 fF that the equations allow at 110 ohm (ngspice AC runs of the switch pair at tt,
  exploration deck), and a 36 nH or 5.3 nH feed with Q = 10 adds
  its own loss.
- Fix: the load was chosen in simulation at ss 105 C and 1.7 V, where the rows bind, with the
  device widths, Lf and the series network free. The optimum moved to about 70 ohm at the
  drain, with M1 at 750 um and M2 at 1600 um. The L-match is kept, raising 50 ohm to about
  70 ohm.

In the signoff run of the final circuits (stress bench, ff_hot, 2.405 GHz) the drain peaks at
3.26 V, about 1.7 VDD, not 3.56 VDD. While the switch gate rises through 0.45 to 0.75 V the
drain is still at 3.0 to 2.3 V, so the stage switches hard, well off the nominal zero-voltage
switching point of class E.

Driver tank tuned at the typical corner
---------------------------------------

Ld was first set to 6.67 nH at tt with ideal bias sources. At ss 105 C and 1.7 V the higher
MIM and gate capacitances detuned the tank, and the whole circuit gave 10.47 dBm and 30.6 %
PAE (exploration deck of the schematic at ss, not committed). Tuning Ld at that corner moved
it to 5.8 nH and gave 11.12 dBm and 32.4 % in the same deck. C0 and Cm were retuned with it
(6 pF and 0.68 pF), which changed little.

Models binned on the total width
--------------------------------

Exploration decks run without ``ngbehavior=hsa`` binned devices with several fingers on
their total width, so a 1600 um M2 found no model and M1 drew about 30 % more than 150
single fingers would (block-check deck of the bias block, not committed). signoff runs ngspice with that setting, so every exploration deck now
takes the same ``.spiceinit``.

VC4 recovered too slowly after a kick
-------------------------------------

The first ring run at tt gave ring_ratio = 0.159 against 0.1. The worst node was VC4 after
its own kick. It did not ring: its divider (2.2 kohm top, 4 pF) recovers with an 11 ns time
constant, so 16 % of the kick was left after 20 ns. The top resistor was halved to 1.1 kohm
and the bottom to 75 kohm, and ring_ratio fell to 0.051 (signoff sim ring at tt).

Quiescent current above budget
------------------------------

With M1 widened to 750 um, the replica (one 5 um finger fed 42 uA) would set about 6.3 mA in
M1 by its width ratio, and the whole IP drew 7.6 mA without drive (signoff sim ring at tt). The replica feed was raised from 22.5 to
39 kohm (25 uA), and the boost feed scaled with it, which gave 5.5 mA for the whole IP (same
bench). The stability fix below lowered it again, to 3.8 mA.

Unstable at ff -40 C through the ground bond
--------------------------------------------

Once every bench returned the source and the load through 0.2 nH of ground bond, the stab
bench gave K = 0.49 and B1 = -0.065 near 2.3 GHz at ff_cold (signoff run of the schematic),
with a quiescent small-signal gain of 25 dB. With the ground bond shorted, K was 60, so the
loop closes through the shared ground inductance. The quiescent current of M1 was halved
(replica feed 39 to 78 kohm, boost feed with it). K rose to 1.48 at ff_cold, and Pout at
ss_hot and 1.7 V fell by 0.23 dB, to 10.7 dBm.

The switch needs little quiescent bias, because the drive and not the bias sets its
conduction.

Harmonics far above the stretch row
-----------------------------------

The larger of the second and third harmonics is only 12.6 dB below the carrier at tt (signoff
run of the schematic). The series network (1.57 nH and
6 pF) and the L-match have a loaded Q near 1, and the Q = 10 coils make a higher Q cost
output power. The filter that mends it is described below.

Harmonic filter in the output network
-------------------------------------

The third harmonic set the harmonics row. With the first output network it came to -13.56
dBc at 2.405 GHz and tt, against -27.40 dBc for the second at 2.48 GHz (signoff sim pout at
tt, extracted core). The series network and Cm resonate near 2 f0 and
pass both harmonics to the load with no loss of level relative to the carrier.

- A series trap at 2 f0 in place of Cm (0.51 pF and 2.08 nH) with a tank at 3 f0 across Lm
  gave -41.02 dBc at tt, but pout_1v7 fell from 10.61 to 10.00 dBm at ss_hot and 2.48 GHz,
  and pout_high rose to 14.49 dBm at ff_cold (signoff sim pout at tt, ss_hot and ff_cold,
  extracted core). The trap leaves only Lx from the drain to ground at
  2 f0. With the trap alone the loss at ss_hot was the same (10.06 dBm at 2.48 GHz).
- The tank at 3 f0 across Lm alone, with Cm kept, took the third harmonic below -42.8 dBc
  and cost 0.04 dB at ss_hot, but the second harmonic reached -28.54 dBc at 2.48 GHz.
- A trap at 3 f0 in place of Cm took the third harmonic below -49 dBc and raised the second
  to -22.33 dBc.

The last two, and the single-trap run at ss_hot, came from signoff's own pout deck of that
corner run by hand with the network changed (extracted core).

The network now keeps Cm at nm, opens the series arm at 3 f0 with 0.22 pF across a 2.13 nH
Lm, and shorts RFOUT at 2 f0 with 0.11 pF and 9.45 nH to die ground. At 2 f0 the drain then
sees the series network into Cm, which is capacitive, instead of an inductor to ground. The
series arm reads as 2.4 nH at the carrier, which makes up for the 0.15 pF that the trap adds
at RFOUT. The figures below are from signoff sim, one bench and corner each, on the
extracted core, with the drain feedback still outside the cell, which changes nothing
that is simulated:

=================  ========  ================  ===============
Row                Corner    Before            Now
=================  ========  ================  ===============
harmonics          tt        -13.56 dBc        -40.62 dBc
pout_1v7           ss_hot    10.61 dBm         10.52 dBm
pae (1.7 V)        ss_hot    30.78 %           30.21 %
pout_high          ff_cold   13.88 dBm         13.74 dBm
stab_k             ff_cold   2.40              2.35
stab_k_mismatch    ff_cold   2.12              2.00
ring_ratio         ss_hot    0.091             0.093
stress_lv          ff_hot    1.807 V           1.807 V
pdc, worst of 8    tt        not run           48.49 mW
=================  ========  ================  ===============

At tt the second harmonic is -40.62 to -41.75 dBc and the third -44.04 to -46.66 dBc over
the band. The filter is tuned with typical MIMs, so at ff_cold the larger harmonic is only
-25.84 dBc at 1.9 V, which the row, specified at tt, does not judge. ring_ratio is now
7 % below its limit, on VC2 after the kick at 90 ns.

Thin-oxide logic held the whole supply
--------------------------------------

stress_lv came to 1.913 V at ff_hot against 1.95 V (signoff run of the schematic, first cut),
on the second PD inverter at PD assertion. The PD logic ran from the 1.9 V filtered supply,
so every thin-oxide logic device statically held nearly the full supply, on and in power-down,
and the assertion edge added the rest.

- Fix: the thin-oxide logic runs from its own supply at 0.95 of the filtered supply (15 kohm
  over 285 kohm, bypassed with 20 pF), and the switches that see the full filtered supply (the
  VC2 and VC4 top switches, the switch-bias feed and both boost feeds) became thick-oxide
  pfets. stress_lv fell to 1.807 V at ff_hot (signoff sim stress at ff_hot, schematic). The
  logic supply draws about 6 uA, which pd_current carries (5.80 uA at tt, signoff sim func at
  tt, schematic).

Mirror diode widened, M3 resized
--------------------------------

The mirror diode was widened from 1 um to 2 um, one finger of M3, so that its threshold
matches M3 to about 9 mV. At the same 50 uA reference that halved M3's current density, and
with M3 still at 24 um pout_1v7 fell to 9.93 dBm at ss_hot. M3 was then widened, which
raises its current and its transconductance together, so K at ff -40 C falls as the switch
is driven harder. Each width was run in a copy of the project that differed only in M3
(signoff sim pout at ss_hot and signoff sim stab at ff_cold, schematic, 8 mismatch samples):

=========  ==================  ============  ======================
M3         pout_1v7 at ss_hot  K at ff_cold  K, worst of 8 samples
=========  ==================  ============  ======================
24 um      9.93 dBm            2.56          2.19
32 um      10.72 dBm           1.79          1.51
36 um      10.92 dBm           1.53          1.28
40 um      11.05 dBm           1.33          1.10
48 um      11.22 dBm           1.02          0.82
=========  ==================  ============  ======================

We kept 36 um (18 fingers of 2 um), which leaves 0.92 dB on pout_1v7 and 0.28 on K in the
worst sample.

M3 was widened again once the core was drawn (see the extracted core below).

Strap currents
--------------

A transient of pa_top at ff, -40 C, 1.9 V and 2.44 GHz, with 0 V sources in series with the
M1 source and the M2 drain (exploration deck, not committed, M3 still at 24 um), gave
27.4 mA DC, 40.4 mA RMS and 101 mA peak in the M1 source, and 27.4 mA DC, 41.4 mA RMS and
79 mA peak in the M2 drain. MID carries the M1 drain current. The straps are sized from these
figures in doc/layout.rst.

Shorts between the PD logic nets
--------------------------------

lvs merged vddl, pdn, pdb and most delay nets into one. Cause: a single narrow finger takes
its drain column on its left side, and a generated device with a guard ring reaches 0.265 um
beyond the point where it is placed, so that column overlapped the gate column of the device
before it. Fix: such devices are placed 2 um further right.

Two devices in one generated cell
---------------------------------

lvs found xdbp3 with the fingers of xwp2 and an open gate. Cause: the kit names a generated
cell by a 30-bit hash of its parameters, and xdbp3 (4 um, one finger, L 0.2) and xwp2 (8 um
fingers, two, L 0.2) hashed alike, so the second device was drawn into the first one's cell.
Fix: every device is generated with its instance name as an extra parameter, which gives it
its own cell.

Wide met2 too close to the gate bars (met2.3b, m2.3ab)
------------------------------------------------------

The drain and source bars of 10 um fingers are wider than 3 um and need 0.28 um to unrelated
met2, but lay 0.21 to 0.24 um from the gate bars. Fix: the bars stay 0.15 um inside the
finger, and the met2 gate bars grow away from the diffusion.

N-diffusion too far from a tap (LU.2, Magic)
--------------------------------------------

The M1 and M2 rows first had no taps of their own, and the middle rows lay more than 15 um
from the ring around the pair. Fix: every row has the generator's guard ring, and the pair
is 52 um tall so that the rings of the thick rows fit at a 13 um pitch.

High-po body shorter than 0.35 um (P+poly.1a, Magic)
----------------------------------------------------

xr2t (w 5.73, l 0.5) failed Magic's rule, which checks the body in both directions. The
generator draws the body 0.16 um shorter than l, because each contact overlaps the drawn
length by 0.08 um. The extraction still gave l 0.5 and the KLayout deck passed it. Fix: xr2t
is 0.52 um long in the schematic and the layout, about 1 ohm more on its 85 ohm.

Thick-oxide marker too close to the pair's tap ring (diff/tap.23)
-----------------------------------------------------------------

A check of the space from the thick-oxide marker (75/20) to the diffusion and tap that it
does not mark, 0.175 um, found one place in pa_core as drawn at commit 114461c, at
(1136.01, 54.322) um: the marker around M2's top row lay 0.125 um from the thin-oxide tap
ring around the pair. signoff's drc passed that layout. Cause: the ring's top side was
placed 1.5 um above the gate bars, and the marker that Magic writes reaches 0.185 um beyond
M2's guard ring, up to the ring. Fix: the inner edge of the ring's top side stands 0.5 um
above the box of M2's rows, 0.495 um from the marker. The spaces were measured by a KLayout
script, run by hand and not part of CI, on the GDS that Magic writes from build/layout at
114461c and at f542684. At f542684 it finds no place under 0.18 um in the cell.

Core bench oscillated
---------------------

The first signoff run of signoff/pa_core.toml gave output_idle_ma of 9.6 to 12.2 mA against
5 mA, on the schematic as on the extraction. The output-stage current swung from -35 to
+50 mA: the bench fed the drain and the driver drain through bare coils, and the two
unloaded tanks oscillated through the core. The bench now loads the drain with 70 ohm
through 10 pF, as the load network presents it, and feeds the driver through the RC feed of
pa_top. output_idle_ma became 2.03 mA at tt and 2.96 mA at ff_cold (signoff sim core,
schematic). The measurement had averaged the oscillation into a plausible mean, so it now
refuses a drain current that swings by more than 0.1 mA over its window. A later reading
found the bench's coil losses written ten times too low, so the bench now takes the coil
model of the cells. With the final core it gives 2.03, 1.53 and 2.99 mA at tt, ss_hot and
ff_cold (signoff sim core, extracted core).

Extracted core unstable at ff -40 C
-----------------------------------

On the first extraction, pout_1v7 fell to 8.86 dBm at 2.48 GHz at ss_hot with a 1.2 dB
slope over the band, and K fell to 0.59 at 2.19 GHz at ff_cold (signoff sim pout at ss_hot
and stab at ff_cold, extracted core). The extraction adds 174 fF at DRV and 240 fF at G1,
which tuned the driver tank below the band. Tuning Ld to 4.9 nH at ss_hot restored
10.75 dBm, but took K to -0.04.

- Cause: the drawn M2 couples D to MID with 261 fF, 148 fF of it between the source and drain
  stripes that the kit's generator draws for 160 fingers (0.93 fF per 10 um finger in an
  extraction of one generated row). Through M1's gate-drain capacitance this closes a loop
  from the drain through MID to the switch gate, and with the inverted drain the product of
  the two capacitive couplings feeds back in phase. Removing only this capacitor from the
  extraction gave K = 2.30 at Ld 5.8 nH and 1.55 at 4.9 nH. Thinner row straps saved only
  46 fF.
- Attempts, each one stab run at ff_cold on the extraction with Ld 4.9 nH: a 500 ohm
  damping resistor across Ld gave K 1.06 but 6.5 dBm at ss_hot, two thirds of the M1 bias
  current gave K 0.22, M3 at 24 um gave 0.24, a 100 ohm gate shunt made it worse.
- Fix: 3 kohm with 2 pF from D to G1 in pa_top, which feeds back the opposite phase, and
  M3 widened to 64 um at 0.53 mA (a 6 um mirror diode), which wins back the drive without
  the small-signal gain. The boost diode was widened to 72 um with it, so that the boost
  charges VB3 at the mirror's density. The feedback network stands in pa_top with the other
  passives outside the core, so it is judged on the schematic and its own wiring is not
  extracted.

===============================  ==================  ============  ===================
Variant (Ld 4.9 nH, extracted)   pout_1v7 at ss_hot  K at ff_cold  K, worst of 8
===============================  ==================  ============  ===================
M3 36 um, no feedback            10.75 dBm           -0.04         not run
M3 36 um, 3 kohm                 10.11 dBm           1.68          not run
M3 44 um, 3 kohm                 10.51 dBm           1.28          1.05
M3 56 um, 4 um diode, 3 kohm     10.62 dBm           1.62          1.33
M3 64 um, 6 um diode, 3 kohm     10.66 dBm           1.94          1.61
===============================  ==================  ============  ===================

The variants ran in copies of the project with the extraction and the schematic changed
alike (signoff sim pout at ss_hot and stab at ff_cold). With the boost diode and the track
order of the next note also changed, the project itself gave 10.73 dBm and K = 2.25, 1.91 in
the worst of 8 samples.

Delay node kicked by the PD track
---------------------------------

On the extraction stress_lv rose to 1.879 V at ff_hot, on xdbp1 drain to source 7 ns after
release (signoff sim stress at ff_hot, extracted core). The channel track of bias_charge lay
beside pdb with 20 fF between them, and bias_charge is high-impedance when pdb falls. The
tracks were reordered so that vddl lies between pdb and bias_charge, and a bleed track
between bias_off and vc4_charge. stress_lv came back to 1.807 V, the static logic supply
across xdbp1 in power-down (same bench, new extraction).

Strap resistance
----------------

The extraction carries capacitance only. From the drawn geometry the M1 source strap comes to
about 0.10 ohm, MID to 0.04 ohm and the M2 drain strap to 0.10 ohm (doc/layout.rst). One run
at ss_hot added 0.10 ohm in series with the core's VSS and 0.14 ohm in series with D, which
carries the MID share too, because the switch current flows through all three in series.
pout_1v7 went from 10.725 to 10.688 dBm, a loss of 0.04 dB (signoff sim pout at ss_hot,
extracted core with Ld still at 4.9 nH and the resistors added in a copy of pa_top, not
committed).

Merged fingers against the extraction as drawn
----------------------------------------------

Magic extracts 532 MOS fingers where the schematic has 47 instances. One func run at tt of
the first drawn core took 449 s finger by finger and 64 s with the fingers merged back into
nf= instances (signoff sim func at tt, one thread each, other runs sharing the machine). The
figures differ more than the schematic's own comparison suggested:

===================================  ================  ==========
Figure                               finger by finger  merged
===================================  ================  ==========
Pout at tt (first drawn core)        12.71 dBm         12.40 dBm
PDC at tt (first drawn core)         45.1 mW           43.2 mW
pout_1v7 at ss_hot (Ld 4.9 nH)       11.27 dBm         10.73 dBm
K at ff_cold (Ld 4.9 nH)             1.92              2.25
B1 at ff_cold (Ld 4.9 nH)            0.031             0.104
===================================  ================  ==========

The ss_hot pout run took 1,272 s finger by finger. The last three lines are of the final core
except for Ld, which was raised to 5.1 nH afterwards (signoff sim pout at ss_hot and stab at
ff_cold, extraction finger by finger in a copy of the project without the extracted key).

CI signs off on the merged netlist, because finger by finger its transient runs would take
hours. That merged netlist read Pout 0.3 to 0.55 dB low and K about 0.3 high.

- Cause: the kit's MOS models use rbodymod = 1, and each instance carries fixed body
  resistances (rbsb = 50 ohm and the rest) whatever its nf. One nf = 160 instance puts the
  whole drain junction of M2 behind one finger's body resistance, a loss in parallel with
  the drain. The design review of the release measured M2 alone, off with 1.8 V on the
  drain at tt: 200 uS at 2.44 GHz as one nf instance, 1.3 uS finger by finger. The whole IP
  at tt gave 12.59 dBm with the nf merge, 12.76 dBm finger by finger and 12.77 dBm with an
  m merge.
- Fix: layout/merge_fingers.py turns the fingers to one orientation and writes one instance
  with the finger's w and l, m and mult equal to the finger count, and the drain-side and
  source-side junction totals divided by that count. m scales every conductance as parallel
  copies do, and mult gives the kit's mismatch sigma of the whole device. `make merge-check`
  compares M1 and M2 with their extracted fingers in ngspice at tt. On the current core it
  reads M2's drain conductance off at 2.44 GHz as 5.455 uS finger by finger and 5.271 uS
  merged, and every current and admittance within 0.002 % (make merge-check, extracted
  core).

Driver tank centred between the passive corners
-----------------------------------------------

The first crossings run on the extracted core, with Ld at 4.9 nH, gave only 10.08 dBm at
2.405 GHz for slow transistors with low passives, against 10.73 dBm at ss_hot (make
crossings). The low MIM corner tunes the driver tank above the band. Ld was raised to
5.1 nH, which gave 10.29 dBm there and 10.61 dBm at ss_hot, and K = 2.40 at ff_cold, 2.12 in
the worst of 8 samples (signoff sim pout and stab in a copy of the project with Ld changed,
extracted core). The crossings below were run again with it.

Crossings of the ranges
-----------------------

`make crossings` ran each bench once at the crossings that the ranges allow, on the extracted
core (29 runs of signoff sim from extra/crossings.toml, outside CI). Every binding row held.

=========================  ===============  =======  =======  ==========  ===============
Corner                     pout_min (dBm)   PAE (%)  K        ring_ratio  stress_lv (V)
=========================  ===============  =======  =======  ==========  ===============
ss, -40 C, 1.9 V           13.76            37.2     2.67     0.071       1.821
ss, 105 C, 1.9 V           12.39            33.3     4.09     0.081       1.811
ff, -40 C, 1.9 V, high RC  14.05            36.9     2.04     0.070       1.814
ff, 105 C, 1.7 V           11.02            32.0     4.49     0.036       not run
ff, -40 C, 1.7 V           12.58            37.9     2.90     0.028       not run
ss, 105 C, 1.7 V, low RC   10.29            30.3     5.75     0.040       not run
=========================  ===============  =======  =======  ==========  ===============

- Slow transistors with low passives give the lowest Pout, 10.29 dBm at 2.405 GHz, 0.29 dB
  of margin against 0.61 dB at ss_hot. The strap resistance (0.04 dB at ss_hot) leaves it
  met.
- Fast transistors at -40 C and 1.9 V with high passives give 14.05 to 14.09 dBm, above the
  14 dBm of the stretch row pout_high. It stayed open in signoff/pending until the
  harmonic filter (see the crossings rerun below).
- stress_hv_ds stays below 2.7 V and stress_hv_g below 1.99 V. pd_current stays between 5.4
  and 6.4 uA, and wake_ns between 52 and 70 ns.

IBIAS open
----------

With IBIAS open the driver mirror has no reference, and after the boost window VB3 decays
slowly through the mirror diode. The first open-IBIAS runs used the func and stress benches,
and pameas refused them at ff_hot and ss_cold because Pout still moved by 0.05 to 0.40 dB
between the last two windows (make crossings, schematic). The own deck that replaced them
first re-asserted PD after 1 us, a pulse copied from the func bench, and gave 14 uW of
supply power, which looked like a dead chip. Fix: PD is released once and held low. extra/ibias_open.sp releases PD at 20 ns and
keeps the last 330 ns of a 2 us run at 2.44 GHz (make crossings, extracted core):

==================  ===========  =========  ==========  =============  ============
Corner              Pout (dBm)   IDD (mA)   stress_lv   stress_hv_ds   stress_hv_g
==================  ===========  =========  ==========  =============  ============
ff, 105 C, 1.9 V    3.64         9.0        1.804 V     1.872 V        1.895 V
ss, -40 C, 1.7 V    11.36        19.7       1.617 V     2.223 V        1.695 V
==================  ===========  =========  ==========  =============  ============

Nothing is overstressed. At ff 105 C VB3 has fallen to 0.44 V by the end of the run and the
output to 3.6 dBm. At ss -40 C the mirror diode conducts far less below threshold, so VB3 is
still at 0.614 V, falling by 4 mV over the last 330 ns, and the stage still delivers
11.4 dBm. Neither case is a steady state of the pin left open for long. Up to the end of
the boost window the PD edges with IBIAS open are those of the stress bench, because only VB3
depends on the reference, so they were not run again.

Benches that broke on the power modes
-------------------------------------

- The stress post refused every run at ff_hot: stress_2405.dat had no column for
  mode_low_hv, the gate of the code switch, which came with its level-shifting inverter
  after the decks' save lists were last written (signoff sim stress at ff_hot, extracted
  core). Fix: the node is saved and written in the stress and rugged decks, and a test now
  checks that every terminal of the device list is in every save and wrdata list.
- The model failed at ss_hot in the CI of 7bc0753: the driver transient of a low code was
  not settled at 270 ns (0.065 dB between the last two windows), for the same slow VB3 as
  the level runs. Fix: the driver transients of the low codes run to 400 ns, as the level
  bench.
- The planted fault inverted_cascode_pulldown no longer applied to the layout script once
  the VC2 top switch took top_n as its gate (patch --dry-run on copies of cells/ and
  layout/). Fix: the patch was written again against the current files (and mode_swap with
  it).
- The datasheet's band and sweep plots failed once the model took the code as a fourth
  field of each point. Fix: they ask for code 11, with a test.

Ringing at code 00
------------------

The ring bench at code 00 missed mode_ring_00 at every corner: 0.143 at ff_cold to 0.375 at
ss_hot against 0.1, each time on VC2 after its own kick (CI of 7bc0753, extracted core). It
is no ringing: at the low codes VC2's 36 pF settle through the replica's transconductance
alone, a single time constant of about 10 to 20 ns, where at code 11 the divider holds VC2
(left 1.8 mV of 18.6 mV at ss_hot). The design review expected this decay for a replica at a
few hundred uA. Three sizes were run at code 00 and ss_hot, each replica fed the same
current density so that VC2 stays where it was:

==================================  ==========  =====================================
Replica (fingers, mirror ratio)     ring_ratio  Cost
==================================  ==========  =====================================
4, 6.25 (as built)                  0.354       (0.375 on the extracted core)
8, 12.5                             0.136       0.34 mA more at ss_hot
12, 18.75                           0.057       PDC at code 00, tt: +1.12 mW
==================================  ==========  =====================================

(ngspice on the ring deck of the CI at ss_hot and on the level deck at tt, code 00,
schematic.) The 12-finger replica meets the ring row but takes PDC at code 00 from 14.41 to
about 15.5 mW on the extracted core, against mode_pdc_00's 15 mW, and its 750 um PMOS
mirror would widen the core by some 300 um. The row stayed unmet, with its best figure, in
signoff/pending of the CI of 0646d0a.

Fix, a fourth attempt: at code 00 the replica's transconductance is multiplied by a loop
instead of by width. One more finger of M2 (xsns, switched in by code00 through xsnw) senses
VC2, and its current, mirrored twice as large by a thick PMOS pair (xsnd, xsno), is fed into
the diode of the code mirror. A rise of VC2 then cuts the replica's feed by 12.5 times the
sense finger's change, a loop gain of about 3, so VC2's 36 pF settle about three times
faster, for 0.55 mW more at tt. 32 more code fingers at code 00 (xcm0s with xcsc) make up the
current that the loop takes from the mirror. Codes 10 and 01 are untouched. The core grew to
1167 x 383 um. On the extracted core (signoff sim ring and level of signoff/pa.toml, reltol
1e-4):

=========  =============  ==============================
Corner     mode_ring_00   ring_ratio at code 11
=========  =============  ==============================
tt         0.034          0.060
ss_hot     0.054          0.095
ss_cold    0.042          0.081
ff_hot     0.022          0.036
ff_cold    0.009          0.027
=========  =============  ==============================

At tt code 00 reads 0.30 dBm at 14.27 mW (step -12.36 dB), against 0.17 dBm and 13.72 mW
before, with the other codes unchanged within 0.01 dB. At ss_hot the steps are -3.13, -5.56
and -12.09 dB. K at ff_cold is 2.18 at code 11 and 9.31 at code 00, and the worst of eight
mismatch samples 1.94. A version with 30 code-00 fingers gave -12.66 dB and 13.95 mW at tt
and was not kept, because it moved code 00 further from the model's reading.

MODE pins open
--------------

Both MODE pins were left open (1e12 ohm from the board's sources) in the func bench at the
two corners of the open-IBIAS runs, ff 105 C 1.9 V with low passives and ss -40 C 1.7 V with
high passives (corners mode_open_ff_hot and mode_open_ss_cold of extra/crossings.toml, in the
plan of make crossings; run as signoff sim extra/crossings.toml func on the extracted core):

==================  ================  ===========  =========  ==========
Corner              pd_current (uA)   Pout (dBm)   PDC (mW)   wake (ns)
==================  ================  ===========  =========  ==========
ff, 105 C, 1.9 V    7.62              1.68         16.0       111
ss, -40 C, 1.7 V    5.11              -2.30        11.4       125
==================  ================  ===========  =========  ==========

The pull-downs hold both pins at 0, so the stage runs at code 00, settled within the run, and
in power-down the supply current stays under the 10 uA of pd_current. With both pins driven
high behind 1 kohm the same corners give 7.40 and 5.16 uA (pd_current in the CI of 7bc0753),
so the open pins move the power-down current by +0.22 and -0.06 uA: the logic holds another
state, and the pull-downs draw from the pins, not from VDD.

Power modes
-----------

The low codes take VC2 from an M2 replica fed a code current, as planned, but the first
sizing missed two of the level rows, and four more faults turned up on the way. Every
figure here is from signoff sim level (or stress) on the schematic, at the corner named.

- The code current came from thin NMOS fingers mirrored by a thick PMOS pair into the
  replica. It spread about 30 % over the corners (127 uA at ss_cold, 257 uA at ff_hot for
  188 uA at tt, code 00), because the PMOS diode's 1.2 V of VSG leaves the fingers' drains
  between 0.37 and 0.98 V while the reference diode sits at 0.76 V, and 0.15 um fingers
  have little output resistance. A thin PMOS mirror with a thick cascode was tried and
  removed again, because it left less headroom. The spread stands. It moves the low codes
  the same way as M2's own threshold, so the order of the codes holds at every corner.
- PDC at code 00 was 16.1 mW and PAE at code 10 18.7 % at tt, against 15 mW and 20 %. Cause:
  about 2 of the driver's 2.2 mA at code 00 follow the gate swing, not the mirror, so a
  three times wider mirror diode at the low codes cut the driver by only 0.2 mA. Fix: at
  code 00 a second shunt (two of the 227 ohm gate resistors and a 3.2 pF MIM, switched at
  VSS) halves the gate swing of M3. The driver falls to about 1.1 mA and PDC at code 00 to
  13.8 mW, with the code-00 current raised to keep the step near -12 dB.
- The first shunt switch sat at VB3, and cut the driver by only 0.15 mA. Cause: the logic
  supply is 1.45 to 1.54 V while running, so the switch had 0.8 V of gate drive above a
  source at 0.7 V and closed only on the negative half of the swing. Fix: the MIM blocks the
  DC, so the switch can sit at VSS with the full logic level on its gate.
- With the shunt at every low code, code 10 fell to 6.96 dBm at tt and 3.46 dBm at ff_hot,
  and PAE at code 10 to 16.3 %. Cause: the weaker drive no longer switches M1 fully at the
  currents of codes 10 and 01. Fix: a NOR of the two bits turns the shunt on at code 00
  only.
- stress_lv read 2.13 V on the code switch xcsl (ff_hot, stress), and 1.88 V on the divider
  switch xsb2. Cause: with the code current off, the PMOS diode's drain rises to the
  filtered supply, and with the divider open vc2_foot rises to VC2. Fix: both switches are
  thick oxide.
- Code 00 at ss_cold did not settle within the level run: Pout moved 0.093 dB between the
  last two windows, against 0.05 dB. Cause: the thick xcsl, its gate on the logic supply,
  acted as a cascode, so the drain voltage of the short mirror fingers followed the logic
  supply, which creeps by 45 mV over 300 ns after release (14 kohm and 20 pF). Widened to
  160 um it still moved 0.086 dB. Fix: a thick inverter on the filtered supply drives
  xcsl's gate.
- In the stress bench the code first stepped after the second PD release, and Pout had not
  settled 60 ns after the return to code 11 (0.34 dB between the windows). Cause: entering
  code 00 charges the shunt MIM from the reference, and VB3 dips by 0.14 V and recovers
  over tens of ns. Fix: the code-step run releases PD once, steps from 120 ns, 30 ns a code,
  and returns to code 11 at 210 ns, 120 ns before the end.
- mode_vc2_step compares the highest one-cycle mean of VC2 after the first code step with
  the 10-cycle mean at code 11 before it, so it reads a little above 1 even where VC2 never
  rises: on the extracted core at ff_hot the highest cycle, 37 uV (0.002 %) above the
  reference, lies at 129.8 ns, before the step from code 11 to code 10 at 120 ns has reached
  VC2 (it starts to fall at 130.7 ns), and the cycle means
  at code 11 scatter by about 25 uV (signoff sim stress at ff_hot, stress_steps.dat). The
  row allows 0.1 % (1.9 mV) above the reference as the resolution of that comparison.
- The codes were sized on the schematic, but the extracted core reads the low codes much
  higher: at tt, code 10 at 10.87 dBm and code 01 at 8.50 dBm against 12.75 dBm at code 11
  (steps -1.89 and -4.25 dB, so mode_step_01 missed), and code 00 had not settled (signoff
  sim level at tt, extracted core, replica of two fingers, thirteen base fingers). Cause, in
  part: with the present sizes the schematic gives 8.28 dBm at code 10, 8.56 dBm with M2
  written as m = 160 fingers instead of nf = 160 (the junction loss of the nf merge), and
  the extracted core 9.92 dBm, with VC2 19 mV higher (ngspice on the level deck at tt,
  code 10, 400 ns, one run each). The remaining 1.1 dB comes with the drawn wiring and was
  not split further. Fix: the codes are sized on the extracted core, where they are signed
  off; the base fingers went from thirteen to eleven.
- Code 00 did not settle within 270 ns on the extracted core: Pout moved 0.057 dB in the
  last 30 ns at tt, and 0.080 dB at ss_cold and 1.7 V with the MODE pins open. Cause: VC2's
  36 pF settle through the replica, and the boost window drives VB3 toward its code-11
  value, 45 mV above its value at the low codes, after which VB3 settles back through the
  mirror diode with about 33 ns; the code current, set from VB3 at low overdrive, follows
  it. On the schematic the window ended before VB3 got there. Fix, in part: the replica has
  four fingers instead of two, fed 6.25 times the code current instead of 4 (the same
  density, so the same VC2, and 1.8 times the transconductance), which took the drift at
  tt from 0.057 to 0.039 dB. A boost that feeds a third of the current at the low codes
  was tried on the schematic and left VB3 short of its value when the window closed (Pout
  still 0.07 dB from settled at 270 ns), and was not kept. The level runs of the low codes
  last 400 ns, and read code 00 moving 0.012 dB in the last 30 ns at tt (ngspice on the
  level deck, extracted core). Code 11 still runs 270 ns, as func does.

CI past 30 minutes
------------------

The clean-clone CI ran for more than 40 minutes on 8 cores once the power modes and the
ruggedness runs were in, against the 30 minutes allowed. In the CI of 7bc0753 the spec check
of signoff/pa.toml alone took 2350 s, and the model at ff_cold 1700 s, close to signoff's 30
minutes for one run. Causes: the model bench ran its decks one after another, with the low
codes at every corner (about 25 CPU minutes a corner); the level bench runs four transients
in one deck (about 7.5 minutes a corner); the sixteen rugged runs; and the model's M2 sweeps
fall back to gmin stepping at most points, up to 4 minutes a sweep. signoff then reruns the
row of each planted fault at every corner, after the spec check, and m1_length's row is the
model's. The model's decks were made jobs side by side, the low codes were run at tt only,
and the mode rows were scheduled ahead of the rugged rows, which brought the spec check of
the CI of 60cf477 to 1613 s. A shunt resistance of 10 Mohm at every node took the M2 sweeps
from about 5 minutes to 71 s, but moved the tables by up to 2 % and was not kept, and 1 Gohm
on the two nodes suspected to float (g3_return and code00_stack) did not stop the gmin
stepping. The landing CI of 66eae3f still took 2753 s.

The gmin stepping had a plain cause. signoff runs ngspice with HSPICE compatibility
(ngbehavior=hsa), as the kit needs, and in that mode ngspice solves every point of a dc sweep
as a new operating point from scratch instead of starting from the point before. A divider of
a resistor and a diode took 8 iterations a point in that mode and 3 without it. The core,
whose operating point ngspice finds only by gmin stepping, took about 200 a point (M2 sweep at
tt, extracted core). Running the sweep decks without the mode was tried and not kept: the M2
table at tt and 1.8 V took 4 s instead of 207 s, but the kit's models then read differently,
and M1's on-current at ff_hot and ff_cold moved by up to 2.9 % below 25 C (ngspice on the
model's decks, extracted core, against the tables of the CI of 22ebefe). Fix: each sweep deck first runs its
own circuit's operating point, which model/model_bench.py writes as the nodesets that the
sweep deck includes, so every point starts next to its solution. At tt the M1 job fell from
135 s to 13 s and the M2 job from 308 s to 20 s (ngspice on the model's decks, extracted
core). Every M1 and M2 table of the CI of 45b9dc5, at each corner and at each code, equals
the one of the CI of 22ebefe within 4e-6 of its full scale.

The rest of the time was cut as follows.

- The level bench became a command bench, benches/level_bench.py, which runs the four codes
  side by side, each in its own folder. At tt it took 2 min 27 s instead of about 10
  minutes, with every figure equal to the deck's (signoff sim of the level bench at tt,
  extracted core).
- Every configuration sets KLU as the linear solver. A 60 ns func run at tt spent 4.3 s of
  about 21 s factoring the matrix instead of 6.8 s, and the whole func run at tt gave the same
  five figures (ngspice on the func deck, extracted core).
- tests/run_all.sh runs pytest and both configurations side by side, each into its own log.
- pout, pdc and the model's band runs last 80 ns instead of 100 ns, and the rugged runs 300 ns
  instead of 330 ns. These figures are from the traces of the make test of 1578 s below,
  extracted core. Over its 11 pout runs the last 30 ns of an 80 ns run moved Pout by at most
  0.013 dB (ss_hot, 1.7 V), and the 100 ns runs read within 0.003 dB of it. Its sixteen
  rugged runs put every stress peak within 90 ns of the second PD release, and their last
  30 ns before 300 ns move Pout by at most 0.02 dB.

With the nodesets and the first three of these, but before the shorter runs, `make test` in
the working tree took 1578 s, of which 1218 s were the spec check of signoff/pa.toml and
331 s its faults. With all of them the clean-clone CI of 45b9dc5 took 1388 s (1024 s in the
spec check, 339 s in the faults), every row keeping its verdict. The model and level
benches were then moved onto one shared runner, benches/spicejobs.py, which fills the deck
templates, runs ngspice, reads its log for failures as signoff does and runs jobs side by
side. The clean-clone CI of 0646d0a, with that runner, took 1460 s (1094 s in the spec check,
336 s in the faults) and printed the same results table as the CI of 45b9dc5.

The first model run with nodesets failed once its jobs had ended: the nodesets were written
as nodeset.txt in the folders of both the M1 and the M2 job, and the bench copies every .txt
of its jobs into one folder and refuses a name written twice. Fix: the nodesets are
nodeset.spice and the operating point's node voltages a .ic file, which the bench does not
copy.

Model drain on one node read 0.6 dB high
----------------------------------------

The first cut of the model solved the drain alone: the switch pair as one current table
I(VD, VG1) with D forced, the capacitance at D against its voltage, and the output network
from its AC run. At tt and 2.44 GHz it gave 13.30 dBm against 12.73 dBm on transistors, with
a second harmonic three times too large (exploration runs with the extracted core at tt,
decks later committed as model/*.sp). The cause is MID. When M1 turns on it must first
discharge about 2 pF at MID before M2 can pull D down, and a static table of the pair has
no such delay. Fix: D and MID are both unknowns of the harmonic balance, with M1 and M2 each
taken from its own table (MID forced), the coupling of 0.28 pF between D and MID, and the
drain-to-gate feedback, which moved into pa_outnet so that the network run holds it. The
model then read 13.05 dBm with the second harmonic within 1 dB of the transistors.

Model's drive transient not settled at ss 105 C
-----------------------------------------------

The drive transient first ran 150 ns with PD released at 20 ns. At ss_hot the output still
moved by 0.15 dB between the windows ending at 120 and 150 ns, and model_bench.py refused it
(signoff sim of the model bench at ss_hot, extracted core). Fix: 270 ns, as the func bench
runs.

Icarus faults met while writing the model
-----------------------------------------

- A function that uses its own return variable as an array index compiled, but vvp refused
  it with "unresolved functor reference". Fix: a local variable, assigned to the name last.
- cross is a keyword of SystemVerilog (covergroups). The variable is called coupling.
- Functions cannot call tasks, so the grid lookup is a function with side effects.

signoff refused the output network cell
---------------------------------------

Once pa_outnet became a cell included as it is, the pout bench stopped at once with "the
schematic of pa_outnet has no .subckt coil" while the stab bench still ran, because the coil
came only through [spice] include. Fix: the coil is a cell included as it is as well. The
figures did not change (stab at ff_cold, K 2.395, before and after).

With the filter in place, the two crossings nearest the Pout limits were run again (signoff
sim of extra/crossings.toml, pout bench, extracted core). Fast transistors at -40 C and 1.9 V
with high passives now give 13.74 to 13.85 dBm, inside the 14 dBm of the stretch row
pout_high, which the first network missed. Slow transistors at 105 C and 1.7 V with low
passives give 10.31 dBm against 10.29 dBm before. The filter is tuned with typical MIMs, so
at these crossings the larger harmonic is only -25.7 and -23.8 dBc. The other crossings were
not run again.

Area estimate dropped parts with end-of-line comments
-----------------------------------------------------

Once the filter went into pa_outnet, the area estimate (extra/datasheet_area.py on
cells/pa_top.spice and cells/pa_outnet.spice, drawn core 779 x 331 um) still gave 0.642 mm2,
with 20 MIMs and no coil Lm or trap coil. Cause: those lines end in a ';' comment, and the
script took the last word of each line as the model name, so it read a word of the comment
and passed the part over. Fix: the script strips a ';' comment as ngspice does, and its test
case carries one. The estimate is now 0.778 mm2, with 23 MIMs and every coil.

Model bench refused an ngspice note in its log
----------------------------------------------

In the first whole sign-off run with the model, the bench failed at ff_cold with "garbled
'drain' line", because ngspice's note on gmin stepping was printed into the middle of one of
the capacitance lines that core_ac.sp echoed into its log. Fix: the capacitance readings and
the feed resistance are echoed into files of their own (signoff sim of the model bench at
ff_cold, extracted core).

Step dependence of the extracted core
-------------------------------------

With ngspice's default reltol of 1e-3 the figures of the extracted core moved with the
largest time step, with no trend. The cause shows at the switch gate G1. Its only DC path is
Rg (800 ohm) to the switch bias, so in a periodic steady state the averages of G1 and of the
switch bias must be equal. At reltol 1e-3 G1 sat 14 mV above the switch bias at tt, about
17 uA of DC that no device carries. Each time point is accepted once Newton's update is
within reltol of the solution, and the errors in the charges at G1 (the 1 pF gate of M1,
swung by about 1.5 V every cycle, and the extracted coupling to DRV and D) do not average
out. The size and sign of that false current follow the sequence of steps, so Pout and PDC
moved with the step, and the switch drive with G1. The schematic core read within 0.01 dB
between 2 and 5 ps at the default. We did not split which of the extracted capacitances makes
the difference.

Fix: every configuration runs at reltol 1e-4, and every transient deck takes a largest step
of 5 ps instead of 2 ps. reltol 1e-5 served as the reference, and its figures do not move
with the step.

The runs below are ngspice on the pdc deck that signoff sim wrote at ss_hot, set to 2.48 GHz,
80 ns, code 11, extracted core (the same core as the CI of 0646d0a). G1 and the switch bias
are averages over the last 10 cycles.

===========  =====  ==========  =========  =======  ================  ========
reltol       step   Pout (dBm)  PDC (mW)   G1 (mV)  switch bias (mV)  CPU (s)
===========  =====  ==========  =========  =======  ================  ========
1e-3         1 ps   10.687      33.46      683.0    668.0             90
1e-3         2 ps   10.770      34.17      697.2    673.0             39
1e-3         5 ps   10.561      32.68      668.5    662.7             38
1e-4         1 ps   10.578      32.73      669.3    663.0             78
1e-4         2 ps   10.505      32.24      659.9    659.4             51
1e-4         5 ps   10.490      32.14      658.9    659.0             26
1e-5         1 ps   10.499      32.18      658.9    659.0             93
1e-5         2 ps   10.497      32.17      658.8    659.0             50
1e-5         5 ps   10.495      32.15      658.9    659.0             36
===========  =====  ==========  =========  =======  ================  ========

At reltol 1e-4 the error comes back below 2 ps (0.5 ps read 10.582 dBm), because many small
steps add up more of it, so the decks keep 5 ps and a note in each configuration says why.
The same comparison at two more corners, with the pdc deck at tt (2.44 GHz, 1.8 V) and at
ff_cold (2.405 GHz, 1.9 V):

=========  ====================  ====================  ====================
Corner     1e-3 at 2 ps          1e-4 at 5 ps          1e-5 at 5 ps
=========  ====================  ====================  ====================
tt         12.728 dBm, 48.31 mW  12.661 dBm, 47.09 mW  12.664 dBm, 47.08 mW
ff_cold    13.826 dBm, 58.58 mW  13.800 dBm, 57.91 mW  13.801 dBm, 57.83 mW
=========  ====================  ====================  ====================

G1 less the switch bias went from 13.7 mV (tt) and 8.2 mV (ff_cold) at the old settings to
0.0 and 0.2 mV. So reltol 1e-4 at 5 ps holds the reference within 0.01 dB and 0.1 mW at the
three corners, and takes 22 to 28 s of CPU against 38 to 39 s for the old settings. The old
figures read up to 0.28 dB and 2 mW high. Every figure in the results tables from the CI of
0646d0a and before was made at the old settings.

Model read the low codes more than 1 dB high
--------------------------------------------

Once the simulator settings were tightened, model_code_error read 1.02 dB at tt against its
1 dB (signoff run of signoff/pa.toml on the working tree after the step-dependence fix,
extracted core), and 1.15 dB once code 00 had its VC2 sense. The model read every low code
high, and more so the lower the code: code 10 by 0.63, code 01 by 0.78 and code 00 by 1.15
dB, code 11 by 0.34 dB. Three causes were tried on the parameters of that run, each by
running the model alone on an edited parameter file:

- Capacitance tables taken at code 00 instead of code 11 (the MID capacitance at 0.4 to
  1.2 V is up to 0.75 pF smaller with VC2 at 1.03 V). Code 00 moved by 0.001 dB, so this
  was not the cause.
- M2's table on a 0.1 V grid of MID. At code 00 M2 turns off within 0.3 V of MID, and the
  bilinear interpolation over a convex current overstates it. On a 25 mV grid code 00 read
  0.29 dB lower, on a 50 mV grid 0.24 dB lower.
- M1's gate-drain capacitance (0.21 to 0.59 pF with the gate from 0 to 1.8 V, MID at 0.3 V,
  tt) was counted in MID's capacitance to ground, while the gate swings about 1.5 V and feeds
  charge into MID. Counted as a charge that the gate drives, it took code 00 down 0.09 dB
  and code 11 by 0.04 dB.

Fix: the M2 sweeps step MID by 50 mV, and core_ac.sp reads the gate-to-MID capacitance
against the gate bias, which the model counts in MID's charge balance. The model bench at tt
then read code_error 0.77 dB (code 10 0.54, code 01 0.60, code 00 0.77 dB high) and
pout_error 0.32 dB (signoff sim of the model bench at tt, extracted core). The finer sweep
takes the bench from 777 to 927 s of CPU at tt.

Differential stage
------------------

The differential IP started from the design review's first cut: the balun sized at the
single-ended drain's load (1.75 nH a primary half, 1.6 nH of secondary, 0.3 pF across the
drains, 3.2 pF at the tap, 1.8 pF across the secondary). On the extracted core at ss 105 C
and 1.7 V it gave 12.72 to 13.50 dBm over the band and PAE down to 23.5 % at 2.48 GHz, with
0.31 V of 2 f0 on the drains. The figures in this section before the last list come from
exploration decks (the pdc deck of signoff/pa_diff.toml with the balun's values as
parameters, 80 ns, extracted core, not committed).

- PAE below 25 % at ss_hot. Cause: the load per half was that of the single-ended stage,
  where the stage has room for more current, and the tap left each half's common-mode path
  resonant near 2 f0. Fix: a larger primary (2 to 2.5 nH a half), no capacitor across the
  drains, and the tap capacitor chosen for a series resonance of each half's common-mode
  path at 2 f0 (2.45 to 3.0 pF with the 0.5 nH tap feed). With 2.5 nH, 29.1 % and 13.18 dBm
  at 2.48 GHz and ss_hot, and the drains' 2 f0 fell to 0.04 V.
- Second harmonic at -34 dBc at ss_hot and -39 dBc at tt, against the 40 dBc of diff_h2.
  Cause: the interwinding capacitance lies at SOUT on half A's side and at the cold end on
  half B's, so the drains' common-mode 2 f0 reaches RFOUT through half A's 75 fF alone.
  Without that capacitance the same deck read -77 dBc. Fix: 6 nH and 177 fF across the
  drains, series resonant at 2 f0, which short the differential 2 f0 that the imbalance
  makes. H2 at tt went to -52 to -54 dBc.
- The third harmonic, with the 3 f0 trap at RFOUT, rose to -29 dBc at ss_hot and 2.48 GHz as
  the primary grew, and is -38 to -40 dBc at tt, where diff_harmonics judges it.
- The final values (2 nH a half, 1.4 nH of secondary, 1.4 pF across the secondary, 2.7 pF at
  the tap) gave 13.17 dBm and 29.5 % at 2.48 GHz and ss_hot in the exploration deck.

On the committed cells (signoff sim of signoff/pa_diff.toml, extracted core): 15.26 dBm at
2.44 GHz and tt after PD release, code 00 12.19 dB below it, PDC 88.0 mW, H2 -54.3 dBc and
H3 -40.3 dBc at tt; 13.15 to 13.49 dBm and 29.5 to 31.3 % over the band at ss_hot and 1.7 V;
1.84, 2.81 and 2.01 V of stress at ff_hot; the model within 0.35 dB at tt.

Failures met on the way:

- signoff refused every run over several corners with "the schematic of pa_diff_outnet has
  no .subckt balun", though a single corner ran. The output network was listed as a cell and
  the balun only included by the decks. Fix: the balun and the coil are the listed cells,
  and the decks include pa_diff_top and pa_diff_outnet above them.
- diff_ring read 0.159 at ss_hot on half A's VC2 after the kick on half B's. Cause: the VC2
  kicks were 30 ns apart, and VC2 settles with about 9 ns at ss 105 C, so the tail of half
  A's own kick was still moving when half B was kicked. Fix: half B is kicked 50 ns after
  half A. The row then read 0.097, on half B's own kick, the same as the single-ended
  ring_ratio at ss_hot.
- The stress run at ff_hot was refused at 2.48 GHz: Pout still moved 0.059 dB in the last
  30 ns of a 260 ns run. Fix: the run lasts 300 ns, as the rugged runs do.
- A two-core run of 80 ns took 82 s of CPU, 2.5 times a single-ended one, not the 1.75
  times that the plan assumed, so the differential rows keep to the corners where each
  binds.

Efficiency at full power
------------------------

The stage switched hard, with the drain near 2.9 V when the switch turned on, and PAE at tt
was 37 % single-ended and 36 % differential. Two levers and a retune took it to 41.5 % and
40.7 % (signoff sim of the level and diff_level benches at tt on the final cells, extracted
core). Unless a run is named, the figures below come from an exploration deck (not
committed): pa_top or pa_diff_top around the merged extraction, nominal devices, PD released
from the start, 80 ns, reltol 1e-4 and a 5 ps step, the last 10 cycles measured. PAE there
takes the available input power, as the benches do.

- MID coil. A coil of Q 10 from MID through a 7.3 pF MIM to VSS took the single-ended PDC
  at tt from 47.06 to 44.60 mW at 12.66 and 12.70 dBm, PAE 37.0 to 39.5 %, on the first
  drawn core. Over 2.6 to 4.4 nH PAE stayed within 39.1 and 39.6 %, so 3.4 nH was kept.
  Across the differential cores a coil of 6.8 nH took PDC from 88.1 to 83.8 mW at
  15.25 dBm, and 4.4 to 5.4 nH did slightly better once the rest was retuned.
- Less charge at D. M2 was redrawn with met1 on 70 % of each stripe and 2 um row straps at
  the finger ends, which took D's fixed capacitance in the core from 380 to 230 fF (layout
  notes, Drain capacitance).
- Constant-Q coils lose at DC too. The coil model's series resistance is its loss at the
  carrier and carries the DC as well, so the tap feed of the balun cost 0.77 ohm of DC path
  at 0.5 nH. At 0.2 nH PAE at tt rose by about 0.5 points.

Failures met on the way:

- The redrawn M2 alone raised PDC at tt from 44.61 to 45.28 mW. Cause: the network was
  tuned for the larger drain capacitance, so the saved charge showed up as more Pout
  (12.70 to 12.83 dBm) and not as less DC power. Fix: the network was retuned on the new
  core (below).
- With a 4.0 nH feed and the redrawn core, the highest Pout at ff_cold and 1.9 V reached
  13.94 dBm, 0.06 dB inside pout_high, and H2 at tt and 2.405 GHz reached -30.0 dBc, at the
  harmonics row's limit. Cause: with less shunt capacitance the drain carries more of its
  harmonics, and the 2 f0 trap at RFOUT (9.45 nH with 0.11 pF, Q 10) left the band edge on
  its flank. Fix: a trap of 4.75 nH with 0.22 pF, half the resistance at resonance, which
  brought H2 to -35 to -37 dBc over the band, with the feed back at 4.4 nH, a 2.2 nH match
  coil and a 14.5 pF series MIM. That gave 41.6 % at tt and 2.405 GHz, 10.74 dBm at ss_hot,
  1.7 V and 2.48 GHz, and 13.81 dBm at ff_cold, 1.9 V and 2.405 GHz.
- diff_mode_step_00 read -13.42 dB against its -13.5 dB limit (signoff sim of diff_level at
  tt) once the balun halves were shortened to 1.8 nH with a 1.6 nH secondary. Cause: at
  code 00 the stage is a current source, so a lower load lowers its Pout while it raises
  that of code 11. Fix: the secondary stays at 1.4 nH, and the halves are 1.9 nH on the
  redrawn core. The row then read -13.19 dB.
- H2 of the differential IP rose from -53.7 to -38.4 dBc at tt on the redrawn core, above
  diff_h2's -40 dBc. Cause: the 2 f0 trap across the drains (6 nH with 177 fF) was tuned
  with the old drain capacitance and is sharp. A larger MIM traps as well but adds carrier
  capacitance across the drains, which cost up to 0.6 points of PAE. Fix: 8 nH with 147 fF.
  diff_h2 read -42.7 dBc and the worst of 8 mismatch samples -42.3 dBc (signoff sim of
  diff_pdc at tt).
- ring_ratio read 0.120 at ss_hot in the clean-clone CI of ceb24ec (limit 0.1), on MID after
  the kick on VC2. Cause: MID follows VC2 through M2, and VC2 settles with about 8 ns at
  ss 105 C, so 20 ns after the kick VC2 itself kept 0.096 of its first swing. MID's first
  swing is smaller than VC2's (12.2 against 18.4 mV), more so with the MID network at MID,
  while its tail follows VC2 in full, so MID read 0.120 with the network and 0.101 without it
  (signoff sim of ring at ss_hot). Fix: the VC2 bank has 24 MIM units instead of 28, drawn
  and extracted, and ring_ratio read 0.085 at ss_hot, still on MID.
- pout_high read 13.93 dBm at ss_cold and 1.9 V in the same CI, 0.07 dB inside its 14 dBm.
  Cause: with less drain capacitance the load network was tuned for the most PAE, and the
  slow cold corner at the high supply keeps the most of it. Fix: a 2.3 nH match coil in
  place of 2.2 nH takes about 0.13 dB off at every corner (13.80 dBm at ss_cold and 1.9 V in
  the exploration deck) for 0.3 points of PAE at tt.
- The loss budget counted the MID coil's loss in the switch pair, because the pair was
  measured as the power into the core's D pin. Fix: the power out of the MID pin is taken
  off, and the MID coil has its own line.
- model_code_error rose from 0.43 to 0.70 dB when the MID network entered the model (model
  bench at tt). Cause: the model reads 0.3 to 0.7 dB high at every code, partly because its
  block runs take VSS as ideal ground while die VSS swings about 80 mV on the 0.2 nH ground
  bond. Leaving out the MID network had hidden part of that at the low codes. The row holds,
  and the cause is left for the model's next revision.
