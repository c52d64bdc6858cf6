Layout of pa_core
=================

pa_core is drawn by ``layout/pa_core.tcl`` in Magic from the kit's device generators, and
``make layout`` writes ``build/layout/pa_core.mag``. The generators draw the devices and
contact every finger. The script paints every strap between fingers, devices and nets.
The device sizes are in tables at the top of the script, one line per device, so a change
of width or finger count in the schematic is a one-line edit there.

The cell is 1,167.3 um wide and 382.5 um tall (the size in its LEF abstract).

Floorplan
---------

The transistors and resistors stand in one row along the bottom edge. From left to right:

- the mode block: the pull-down chains and RC resistors of MODE1 and MODE0, their input
  inverters and the decoder (mode_low, code11, code00, top_hold, run, top_n)
- the PD logic (input inverters, both release delays and the boost window)
- the high-po resistors, standing upright, with the G3 shunts xrsl1 and xrsl2 next to xrsh
- the thick-oxide bias switches and pull-downs (xsw2, xpd2a, xpd2b, xsw4, xpd4, xhd4, the
  boost feeds and the bias clamps), then the code switch xcsl with its inverter on the
  filtered supply (xlhp, xlhn) and the VC2 foot switch xsb2
- the driver inside a ring of substrate taps: M4, Cc (xcc1, xcc2), then M3 with the mirror
  diode xdio, the code mirror fingers xcm00, xcm01, xcm10 and xcm0s and the low-code diode xdil
  right after it, the other 2 um and 5 um finger devices, the dummy xrepd and the replica xrep
- the switch pair, whose drain strap D forms the right edge of the cell

The mode block sits on the far side of the PD logic, so the PD logic keeps its short wires
to its resistors and delay capacitors. The decoder is placed next to the PD logic because
it takes pdb and boost_n from there.

A few devices stand in short second rows, 3 um above the row, where the columns below are
sparse:

- the PMOS code mirror (its diode and xcpo) and the VC2 sense pair (xsnd, xsno) above xsw2
- the mode switches (xssh, xdls, xcsa, xcsb, xcsc) above the mirror diode, inside the
  driver ring
- the M2 replica xrep2 with its dummy xrep2d and the VC2 sense finger xsns above the middle
  of M2, and the replica switch xrsw with the sense switch xsnw above M1, all outside the
  pair's tap ring

The risers of a row pass up through the rows above it, so every column in the cell is
kept at least one riser pitch from every other. Over the PD logic the columns of two rows
would fill that pitch, which is why the mode logic is not stacked there.

We keep thin and thick-oxide devices at least 5 um apart, so that the thick-oxide marker
edge crosses no device. Every generated transistor and resistor has its own guard ring.
The pfet rings are tied to the source bar, vddl for the thin pfets and vddf for the thick
ones. The exception is xc0p1, whose source is the stack node of the code00 gate. Its ring
is tied on its left side to its own vddl column. VSS is the only net that taps the substrate.

Above the row runs a channel of met4 tracks, one per net, 0.6 um wide at a 1.4 um pitch.
Each terminal leaves its device on a met2 bar and rises on its own met3 column (0.44 um
wide, 1 um pitch) to its track. The tracks pdb and pdn lie side by side, so the gate
column of xpd2a or xpd4 can be moved from one to the other by a one-word change of the
device table. A quiet track (vddl or a bleed node) separates each fast PD edge from the
delay node that is high-impedance when the edge arrives. The mode tracks lie above the PD
logic tracks. Each slowed mode input (mode1_slow, mode0_slow) has its pin on one side and
its own pull-down chain on the other, which move with it and keep the decoder edges
away. The G3 shunt tracks (g3_shunt, g3_return) lie next to G3.

Above the channel lies the MIM strip: the mode input capacitors (xcm1, xcm0) above the
mode block, vddl (xcl) and the delay capacitors above the PD logic, vddf (xcf), the
switch-feed and switch-bias units, VB3 (xcb), the G3 shunt capacitor (xcsh), VC4 (xc4), and
the VC2 bank (xc2) flush with the right edge above the switch pair. The kit's MIM generator
stops at 30 um a side, so xcsh (1,600 um2) is drawn as four units of 20 x 20 um. In each
array the met3 bottoms are joined into one sheet, and the met4 tops are joined by 4 um
bridges, unit to unit, to a met4 bar along the array. The bar and the sheet each have one met3 column to the channel. Cc has its bar on
top, because it stands in the device row.

The VC4 units stand in the strip about 80 um left of M4 and reach its gate through the VC4
track, not beside the gate strap as the floorplan of the architecture asks. By an estimate from the
track length, not simulated, the track adds roughly 0.08 nH, about 1.2 ohm at 2.44 GHz against the 17 ohm of the 3.8 pF bypass, which the
C-only extraction does not see. The VC2 bank stands above the switch pair, next to M2's gate
strap.

Switch pair
-----------

M1 is drawn as 6 rows of 25 fingers of 5 um, and M2 as 4 rows of 40 fingers of 10 um.
From left to right the pair contains the M1 source strap (VSS), the M1 gate strap (G1), the
M1 rows, the MID strap, the M2 rows, the M2 gate strap (VC2) and the M2 drain strap (D).

- In every row the source stripes carry via1 in the lower half of the finger and the drain
  stripes in the upper half. Each half is collected by a met2 row strap, doubled by met3
  with a via2 array over the whole row.
- In M2 the row straps are 2 um wide and lie at the outer ends of the fingers, the drain
  strap at the top and the source strap at the bottom, 5.9 um apart. The generator's met1
  covers the upper 70 % of each drain stripe and the lower 70 % of each source stripe, so
  drain and source met1 face each other over the middle 40 % of the finger only. The
  stripes' local interconnect carries the rest (see Drain capacitance).
- M1's source row straps run left into the M1 source strap. M1's drain row straps end at
  the left edge of the MID strap, and M2's source row straps start at its right edge, so
  MID passes through that one strap only.
- The gate contact rows of each row are joined by met1 bars to a 1 um met1 gate strap at
  the side of the rows. G1 and VC2 leave at the top on met3.
- A ring of substrate taps surrounds the pair and is tied to the M1 source strap along its
  bottom side.

The replica xrep stands at the end of the driver row next to M1, with the same finger and
orientation, and the dummy xrepd (two 5 um fingers, every terminal on VSS) beside it.
The M2 replica xrep2 (four fingers of M2's 10 um finger at 0.5 um) stands just above the
middle of M2's top row, in the same orientation, with the dummy xrep2d (one such finger,
every terminal on VSS) on its left. signoff's lvs drops both dummies as shorted devices.
They stay in the extracted netlist, off.

Main straps
-----------

The via counts are taken from the GDS that signoff writes. The resistance assumes typical
sheet resistances of 0.125 ohm/sq for met1 and met2, 0.047 ohm/sq for met3 and met4 and
0.029 ohm/sq for met5. Each figure is the resistance from the fingers to the far end of
the strap, with the current entering evenly along the fingers and along the strap (a third
of the end-to-end resistance of each piece). Stripes, contacts and vias are left out.

.. list-table::
   :header-rows: 1

   * - Strap
     - Layer and size
     - Row straps
     - Vias into the strap
     - Estimated resistance
   * - M1 source (VSS)
     - met3, 10.0 um wide, 53.0 um long
     - 6, met2 and met3 2.25 um wide over 12 um of fingers
     - 546 via1, 900 via2 (about 1,170 mcon)
     - 0.10 ohm (0.083 in the strap, 0.016 in the rows)
   * - MID
     - met3, 6.0 um wide, 51.0 um long
     - 6 M1 drain rows (2.25 um) and 4 M2 source rows (2.0 um)
     - 546 via1 and 900 via2 from M1, 480 via1 and 1,580 via2 from M2
     - 0.067 ohm (0.006 across the strap, 0.013 in the M1 rows, 0.048 in the M2 rows)
   * - M2 drain (D)
     - met3, 10.0 um wide, 51.0 um long
     - 4, met2 and met3 2.0 um wide over 31.6 um of fingers
     - 504 via1, 1,580 via2 (about 1,600 mcon)
     - 0.14 ohm (0.080 in the strap, 0.056 in the rows)

If the level above takes VSS and D along the whole length of their straps instead of at
one end, the strap part of the figure nearly vanishes and we are left with the rows.

Drain capacitance
-----------------

The charge on D at the switch's turn-on is lost every cycle, so M2 is drawn for the least
fixed capacitance at D. The table gives the wiring capacitance that signoff's extraction
finds at D (build/extracted, finger by finger, every C element touching D summed by its
other node), before and after the M2 rows were redrawn. The route outside the core adds
about 50 fF in the schematic of pa_top, and the junctions come on top.

.. list-table::
   :header-rows: 1

   * - D to
     - Full stripes, 4.75 um row straps (fF)
     - 70 % stripes, 2 um row straps (fF)
   * - MID
     - 261.1
     - 122.1
   * - VC2
     - 88.5
     - 83.1
   * - VSS
     - 29.8
     - 25.2
   * - Total in the core
     - 379.5
     - 230.4

Most of the coupling to MID lay between the drain and source stripes themselves, where
the generator's met1 ran along the whole finger on both, and under the row straps, where
each strap crossed the other net's met1 stripes. We took the measures one at a time on the
whole core:

- Met1 on 50 % of each stripe alone took D to MID from 261 to 122 fF. With 2 um straps it
  gave 96 fF at 50 %, 112 fF at 60 %, 133 fF at 70 % and 162 fF at 80 %.
- 3 um row straps at the far ends of the fingers alone gave 215 fF, and 2 um instead of
  3 um took another 11 fF off at 70 %.
- A D strap of 6 um instead of 10 um saved only 4 fF to VSS for 0.05 ohm more in the strap,
  and moving the row straps 0.6 um in from the finger ends traded 4 fF to VC2 for 2 fF more
  to MID. Neither was kept.

The stripes' local interconnect (about 12.8 ohm/sq, 0.17 um wide) carries the current of
the part of each stripe without met1. For 70 % met1 this adds about 0.08 ohm at D and at
MID each, and the resistance grows with the cube of the bare length (0.19 ohm at 60 %,
0.37 ohm at 50 %). The extraction is C-only and does not show it. We stopped at 70 %,
where the last 10 % took 29 fF off for 0.06 ohm, because the next 10 % would have taken
21 fF off for 0.11 ohm more on each side.

The coupling to VC2 stayed between 76 and 89 fF in every trial (76 fF with met1 on 30 %
of each stripe), so most of it does not depend on the straps. We did not break down the remaining 122 fF
to MID further.

The D to MID coupling made the stage unstable at ff -40 C until the feedback network of
pa_top was added (see the design notes).

The benches below ran one corner at a time on the merged extraction (signoff sim of
signoff/pa.toml), first on the drawing of commit 1d1e174 and then on the redrawn M2. PDC
and Pout at tt are the means of the pdc bench's 8 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - PDC at tt, 1.8 V, 2.44 GHz
     - 44.61 mW
     - 45.28 mW
   * - Pout at tt, 1.8 V, 2.44 GHz
     - 12.70 dBm
     - 12.83 dBm
   * - pout_1v7 at ss_hot (2.48 GHz)
     - 10.45 dBm
     - 10.70 dBm
   * - Least PAE at ss_hot, 1.7 V
     - 34.1 %
     - 34.9 %
   * - Highest Pout at ff_cold, 1.9 V (2.405 GHz)
     - 13.81 dBm
     - 13.90 dBm
   * - stab_k_mismatch at ff_cold (least of 8)
     - 1.49
     - 1.87
   * - mode_stab_k at ff_cold
     - 1.70
     - 2.14
   * - Harmonics at tt (pout bench, worst over the band)
     - -38.4 dBc
     - -34.3 dBc
   * - Drain peak at ff_hot (stress bench)
     - 3.62 V
     - 3.78 V
   * - stress_hv_ds and stress_hv_g at ff_hot
     - 2.57 V, 2.11 V
     - 2.88 V, 2.20 V
   * - stress_lv at ff_hot
     - 1.836 V
     - 1.836 V
   * - Differential IP at tt (diff_pdc of signoff/pa_diff.toml): PDC, Pout, H2
     - 83.8 mW, 15.25 dBm, -53.7 dBc
     - 85.3 mW, 15.35 dBm, -48.3 dBc

The output network was not retuned, so the charge saved at D shows up as more Pout and a
higher efficiency (Pout 41.7 % of PDC at tt before, 42.3 % after) rather than as less DC
power. The highest Pout at ff_cold keeps 0.10 dB to its 14 dBm limit. With less shunt
capacitance the drain swings higher and carries more of its harmonics, so the harmonics
row at tt lost 4 dB of its margin (limit -30 dBc), and the differential IP's H2 5 dB of
its margin (limit -40 dBc).

To see the stripes' resistance, we ran the merged extraction once more with 0.11 ohm in
series with M2's drain and 0.10 ohm with its source (the local interconnect and the
narrower row straps, against the old drawing). pout_1v7 at ss_hot then read 10.65 dBm and
the least PAE 34.6 %, and PDC at tt 45.12 mW with 12.77 dBm.

Electromigration sizing
-----------------------

The currents come from a transient of the schematic at ff, -40 C, 1.9 V and 2.44 GHz
(exploration deck, see the design notes). The M1 source carries
27.4 mA DC, 40.4 mA RMS and 101 mA peak. MID and the M2 drain (D) carry 27.4 mA DC, 41.4 mA
RMS and 79 mA peak. The limits are those of the SKY130 technology LEF of the
sky130_fd_sc_hd library, DCCURRENTDENSITY and ACCURRENTDENSITY, rated at a 90 C junction:

.. list-table::
   :header-rows: 1

   * - Layer
     - Average (mA/um or mA per cut)
     - RMS (mA/um)
   * - met1, met2
     - 2.8
     - 6.1
   * - met3, met4
     - 6.8
     - 14.9
   * - met5
     - 10.17
     - 22.34
   * - mcon, via1, via2, via3, via4
     - 0.36, 0.29, 0.48, 0.48, 2.49
     -

The current per finger is small. It is the collecting straps and the via counts into them
that are sized:

- M1 source strap, met3 10 um: 6.8 x 10 = 68 mA average against 27.4 mA (2.5 times), and
  14.9 x 10 = 149 mA RMS against 40.4 mA (3.7 times).
- M2 drain strap, met3 10 um: 68 mA against 27.4 mA (2.5 times), and 149 mA RMS against
  41.4 mA (3.6 times).
- MID strap, met3 6 um: the current crosses the strap over its 51 um length, which allows
  347 mA average. Along the strap flows only the mismatch between the M1 and M2 row
  positions, at most one M2 row (6.9 mA average, 10.4 mA RMS), against 6.8 x 6 = 41 mA and
  14.9 x 6 = 89 mA (5.9 and 8.6 times). Even the whole current along it would stay within
  the limits (1.5 and 2.2 times). The strap is kept narrow because its capacitance is the
  part of the drain capacitance that hurts most.
- M1 row straps, met2 and met3 2.25 um each: 2.8 x 2.25 + 6.8 x 2.25 = 21.6 mA average
  and 47 mA RMS, against one sixth of the current, 4.6 mA and 6.7 mA (4.7 and 7.0 times).
- M2 row straps (D and MID), met2 and met3 2.0 um each: 2.8 x 2 + 6.8 x 2 = 19.2 mA
  average and 42 mA RMS, against one quarter of the current, 6.9 mA and 10.4 mA (2.8 and
  4.0 times). A row's peak is about 20 mA.
- Vias of the M1 source: 546 via1 carry 546 x 0.29 = 158 mA and 900 via2 carry 432 mA,
  against 27.4 mA (5.8 and 16 times). Per source stripe, 7 via1 carry 2.0 mA against
  0.35 mA.
- Vias of the M2 drain: 504 via1 carry 146 mA, 1,580 via2 carry 758 mA and about 1,600
  mcon carry 576 mA (5.3, 28 and 21 times). Per drain stripe, 6 via1 carry 1.7 mA against
  0.34 mA. MID has 480 via1 (139 mA, 5.1 times) and 1,580 via2 into M2's source rows, and
  the M1 source's counts into M1's drain rows.
- The local interconnect of an M2 stripe carries at most 30 % of the stripe's current, about
  0.1 mA average. The technology LEF gives no limit for li1.

The level above must meet the straps with no less width, because the straps are rated at
their full width.

Currents at the worst rugged point
----------------------------------

The figures above are for a matched load. Into a 10:1 mismatch the current grows, so we
ran the worst rugged point of each IP again with the currents at the core's pins saved
(exploration decks made from the rugged run folders, not committed, at ff, -40 C, 1.9 V,
2.44 GHz, the last 10 cycles of 300 ns, merged extraction of the redrawn core with the MID
networks, cells of commit ceb24ec, before the VC2 bank went from 28 to 24 units and the
match coil from 2.2 to 2.3 nH). The worst point is the phase with the highest DC power: 270 degrees
single-ended (103 mW) and 225 degrees differential (215 mW for both cores). The D pin
current is found by KCL on every element at D outside the core, and the MID pin current
on the MID network.

.. list-table::
   :header-rows: 1

   * - Strap
     - Limit (average / RMS)
     - Single-ended (average / RMS / peak)
     - Differential, worse core (average / RMS / peak)
   * - M2 drain strap (D pin), met3 10 um
     - 68 / 149 mA
     - 51.0 / 90.1 / 165 mA
     - 55.0 / 87.2 / 157 mA
   * - M2 row straps, one of four rows
     - 19.2 / 42 mA
     - 12.8 / 22.5 mA
     - 13.8 / 21.8 mA
   * - M1 source strap (the core's VSS current, differential)
     - 68 / 149 mA
     - about the D pin's
     - 57.8 / 92.1 / 159 mA
   * - MID pin into the MID network
     - 41 / 89 mA along the MID strap
     - 0.0 / 7.4 / 12 mA
     - 0.05 / 9.1 / 14 mA

Every strap stays within its limit at the worst rugged point, the D strap with 1.24 times
margin on the average current (differential) and the M1 source strap with 1.18 times. The
row straps take a quarter of the pin current each, which assumes that the four rows share
it evenly. The MID pin carries only the MID coil's current, about 9 mA RMS, which enters
the MID strap at its end and spreads along it.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD, PD, MODE1, MODE0, IBIAS, G3, DRV, G1
     - met4
     - the net's channel track
   * - VSS
     - met3
     - M1 source strap, which also reaches the VSS track
   * - MID
     - met3
     - MID strap
   * - D
     - met3
     - M2 drain strap at the right edge

Checks
------

The run `signoff run signoff/pa_core.toml --out build/signoff/pa_core_layout` of commit
917c429 (the redrawn M2) passed drc (the KLayout deck and Magic's rules), lvs (236 devices
and 11 ports), pex (12,201 fF of wiring capacitance), the LEF abstract and its own row
output_idle_ma (at most 3.00 mA against 5 mA, at tt, ss_hot and ff_cold). The planted fault
missing_mid_strap failed lvs, as it must. make merge-check passed (worst 0.0019 % on M2's
drain admittance off).
