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
     - 6 M1 drain rows (2.25 um) and 4 M2 source rows (4.75 um)
     - 546 via1 and 900 via2 from M1, 1,120 via1 and 3,476 via2 from M2
     - 0.040 ohm (0.006 across the strap, 0.013 in the M1 rows, 0.021 in the M2 rows)
   * - M2 drain (D)
     - met3, 10.0 um wide, 51.0 um long
     - 4, met2 and met3 4.75 um wide over 31.6 um of fingers
     - 1,176 via1, 3,476 via2 (about 2,400 mcon)
     - 0.10 ohm (0.080 in the strap, 0.023 in the rows)

If the level above takes VSS and D along the whole length of their straps instead of at
one end, the strap part of the figure nearly vanishes and we are left with the rows.

signoff's extraction of the drawn core (make extracted, commit 622a7df) gives MID 549 fF of
wiring capacitance (261 fF to D, 185 fF to VSS, 81 fF to
VC2). Of the 261 fF to D, about 148 fF lies between the source and drain stripes that the
generator draws (0.93 fF per 10 um finger of M2 in a Magic extraction of one generated row, not
committed), and thinner row straps without the met3 doubling saved only 46 fF in a trial
layout extracted the same way, so we keep the straps for the electromigration margin. This
coupling made the stage unstable at ff -40 C until the feedback network of pa_top was added
(see the design notes).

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
- M2 row straps, met2 and met3 4.75 um each: 45.6 mA average and 100 mA RMS, against one
  quarter of the current, 6.9 mA and 10.4 mA (6.7 and 9.6 times).
- Vias of the M1 source: 546 via1 carry 546 x 0.29 = 158 mA and 900 via2 carry 432 mA,
  against 27.4 mA (5.8 and 16 times). Per source stripe, 7 via1 carry 2.0 mA against
  0.35 mA.
- Vias of the M2 drain: 1,176 via1 carry 341 mA and 3,476 via2 carry 1,670 mA (12 and 61
  times). MID has at least as many vias as the M1 source on each side.

The level above must meet the straps with no less width, because the straps are rated at
their full width.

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

The run `signoff run signoff/pa_core.toml --out build/signoff/pa_core_layout` of the
power-mode schematic (not yet committed, on top of commit da104e9) passed drc (the KLayout
deck and Magic's rules), lvs (225 devices and 11 ports) and pex (11,729 fF of wiring
capacitance), and its own row output_idle_ma (at most 3.00 mA against 5 mA, at tt, ss_hot
and ff_cold). The planted fault missing_mid_strap failed lvs, as it must.
