Design notes
============

Failures met on the way, with their cause and fix. Every figure comes from ngspice on the
schematic, never from a model or an extracted layout, and the run is named with each.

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
output power. A second-harmonic trap has not been tried yet.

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
is driven harder. Each width was run in a copy of the project that differed only in M3 (signoff sim pout at
ss_hot and signoff sim stab at ff_cold, schematic, 8 mismatch samples):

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

Strap currents
--------------

A transient of pa_top at ff, -40 C, 1.9 V and 2.44 GHz, with 0 V sources in series with the
M1 source and the M2 drain (exploration deck, not committed, M3 still at 24 um), gave 27.4 mA DC, 40.4 mA RMS and
101 mA peak in the M1 source, and 27.4 mA DC, 41.4 mA RMS and 79 mA peak in the M2 drain.
MID carries the M1 drain current. The straps are sized from these figures in doc/layout.rst.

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
