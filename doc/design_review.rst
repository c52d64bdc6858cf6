Design review
=============

The plan was reviewed before any design work by reading and arithmetic, in three passes
(normal operation, limits and mode changes, budgets), and a second reading of the plan and
the specification added three more cases. Each row gives the failing case, its severity, the
fix that is now in the circuit or the benches, and the test or run that covers it. Rows 12 to
14 come from the second reading. Rows 23 to 29 come from a review of the plan for the power
modes, the ruggedness rows and the merged netlist against the released circuit; row 26 was
run by that review and did not hold. Rows 30 to 35 come from a review of the plan for the
differential version, worked through with short runs of a first-cut pa_diff_top on the
schematic core. Rows 36 to 41 come from a review of the plan for efficiency at full power, with
runs on the merged extraction of the first drawn M2.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - ff_hot, 1.9 V: with a 7.3 V drain peak and the cascode gate at 0.95 VDD, M2 gate to
       drain reached 5.5 V, and M1 drain to gate left a 55 mV window.
     - Cascode gates at 0.98 VDD from a switched divider. The drain peak is printed at both
       band edges.
     - stress bench: stress_lv, stress_hv_ds, stress_hv_g, drain_peak_v at ff_hot
   * - 2
     - serious
     - ff_hot: the switch gate took its DC from the driver mirror, so its swing went to
       -0.55 V and M1 gate to drain reached 2.15 V.
     - The switch gate has its own replica bias (one finger of M1) reaching the gate through
       800 ohm. The mirror feeds M3 only.
     - stress_lv; idle_ma at tt
   * - 3
     - serious
     - PD release: 50 uA charging about 14 pF took 170 to 215 ns, longer than the run, and
       the carrier injected into the mirror node.
     - Switch bias and driver bias on their own bypassed nodes, with a boost window after
       release that charges them to their final level. func releases PD at 20 ns and runs
       250 ns.
     - func bench: carrier_tt, carrier, wake_ns
   * - 4
     - serious
     - A matched Q = 10 input put 1.5 V or more on M3's gate, and the driver current followed
       the input.
     - 125 ohm poly shunt from M3's gate to the bypassed bias node, input matched to it.
     - stress_lv (M3 is scanned); pdc
   * - 5
     - serious
     - ff_hot, PD edges with the carrier: M1 gate to drain reached 2.65 V, and both cascode
       gates falling together left M2 gate to drain at 6.1 V.
     - PD acts in order: VC4 first, then the biases, then VC2 through about 10 ns. Release is
       the reverse, with VC4 held until a delayed edge.
     - stress bench, which releases, asserts and releases PD with the carrier present. The
       open IBIAS case was run at ff, 105 C and ss, -40 C (make crossings, ibias_open
       bench, extracted core; design notes, IBIAS open): nothing is overstressed.
   * - 6
     - serious
     - ff_hot: the Lf carrier current returned through a damped decoupling, putting 0.18 V of
       ripple on the supply and 2.08 V across the PD inverter.
     - 80 pF of undamped MIM at the foot of Lf, Ld on its own 15 ohm and 40 pF feed, the bias
       block on an RC-filtered supply, and damping in a separate branch.
     - stress_lv over every thin-oxide device; pout and pae
   * - 7
     - serious
     - A loop from VDD through the driver tank, Cc, M1, M2 and Lf had a gain of about 3.5 near
       2.7 GHz, which K and B1 between the ports cannot see.
     - RC-fed driver supply, no resistor in the carrier return, damping branch across the die
       supply.
     - ring bench: ring_ratio at every corner
   * - 8
     - serious
     - The planted fault with the divider taps exchanged moved M2 gate to drain by less than
       its margin, so it escaped.
     - Planted faults changed to: inverted PD on the cascode-gate pull-downs, M1 drawn at
       L 0.5 um, a missing strap in the layout.
     - faults inverted_cascode_pulldown (carrier_tt) and m1_length (model_pout_1v7) of
       signoff/pa.toml, missing_mid_strap (lvs) of signoff/pa_core.toml
   * - 9
     - serious
     - ss_hot, 1.7 V: the budget used the RFC switch loss and left out the Lf carrier loss, so
       PAE had about 0.3 dB of margin.
     - Loss budget redone in simulation, devices and load chosen at ss_hot (see row 13).
     - pae and pout_1v7 at every corner
   * - 10
     - minor
     - The RFC first-cut column overstated the first cut by about 3 dB.
     - Corrected. The datasheet quotes the corrected first cut.
     - datasheet, first-cut column at 110 ohm
   * - 11
     - minor
     - The settle test compared windows only 4.1 ns apart and passed with 0.21 dB to come.
     - Every transient bench compares the last 10 cycles with the 10 cycles ending 30 ns
       earlier and refuses a value that moved more than 0.05 dB.
     - pameas settle check and its tests
   * - 12
     - serious
     - PD grounded each cascode gate through its divider, so power-down drew about 20 times
       the operating divider current, and no row read the supply current with PD high.
     - A PD-controlled PMOS in series with the top of each divider, and an own row on the
       supply current with PD high.
     - func bench: pd_current at every corner
   * - 13
     - serious
     - ss_hot, 1.7 V: M2 at 800 um under a 0.95 VDD gate saturates near 35 mA, below the
       class-E peak current, so the linear switch loss was too optimistic.
     - A DC sweep of the device alone (exploration deck, not committed) at ss, 105 C,
       with the gate at 1.615 V and the source at 0.15 V confirmed it:
       800 um carries 31 to 39 mA for a drain from 1 to 3 V. M2 was widened to 1600 um
       (63 mA at 0.85 V across it) and the drain load lowered to about 70 ohm, chosen in
       simulation at ss_hot and 1.7 V.
     - pout_1v7 and pae at ss_hot
   * - 14
     - serious
     - Every bench held die VSS at 0 V, so feedback through the ground bond around both stages
       was never simulated.
     - Every bench returns the source, the load and the supply through 0.2 nH and 0.05 ohm of
       ground bond.
     - every bench (benches/board.inc); stab_k, stab_b1, ring_ratio

Drawn core and model
--------------------

A second review read the plan for the drawn core and the model against the landed first cut,
with one operating point simulated (the replica, M1 and the mirror diode at ff, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - serious
     - Simulated from its flat extraction, a net inside a sub-block of pa_core gets a new
       name, and the stress bench probes 27 such nets, so the stress rows would get no
       figure once the core is drawn.
     - pa_core is one flat schematic with the switch pair, the driver pair and the bias as
       sections, so every probed net has one name in the schematic and the extraction.
     - stress bench at ff_hot on the extracted core (stress_lv 1.807 V and every probed
       net found in the CI run of commit 28a59bd); stress rows in CI
   * - 16
     - serious
     - Once pa_core is drawn, a fault that patches only the schematic changes nothing that is
       simulated.
     - Each circuit fault patches cells/pa_core.spice and layout/pa_core.tcl alike and
       rebuilds the layout and its extraction.
     - faults check of signoff/pa.toml (inverted_cascode_pulldown, and m1_length, which
       patches the schematic and the layout script alike)
   * - 17
     - serious
     - Extracted finger by finger, pa_core has about ten times the schematic's MOS
       instances, and CI would grow past an hour.
     - The extraction is simulated with each device's fingers merged back into one nf=
       instance of the drawn total width (layout/merge_fingers.py, signoff's extracted
       key). One finger-by-finger func run at tt took 449 s against 64 s merged
       (signoff sim func at tt, first drawn core, design notes).
     - tests/test_merge_fingers.py; signoff's match of the merged netlist to the
       schematic; CI wall time in the README
   * - 18
     - serious
     - The one-finger replica and the 1 um mirror diode move the quiescent currents of M1
       and M3 by 14 to 17 % per sigma of mismatch, enough to take K below 1 at ff -40 C in
       a 2 to 3 sigma draw.
     - Replica of 10 fingers of M1's finger fed 10 times harder, a mirror diode of three of
       M3's 2 um fingers, M3 resized to 64 um (see the design notes).
     - own rows stab_k_mismatch at ff_cold and idle_ma at tt, 8 fixed-seed samples each
   * - 19
     - serious
     - The strap budget assumed 22 mA DC and 30 mA RMS, 15 to 25 % below the currents at
       ff -40 C and 1.9 V.
     - The M1 source, MID and M2 drain straps are sized from a transient at ff -40 C and
       1.9 V by the PDK's electromigration rule.
     - layout notes (doc/layout.rst); the transient in the design notes
   * - 20
     - minor
     - A layout fault without a rebuild leaves the built layout unchanged, and a removed
       strap with a parallel twin leaves the netlist unchanged.
     - make test depends on make layout, and the layout fault removes the single MID strap
       and rebuilds.
     - fault missing_mid_strap in signoff/pa_core.toml, caught by lvs
   * - 21
     - minor
     - The C-only extraction hides strap resistance, about 0.25 dB of pout_1v7 for a
       narrow M2 drain bus.
     - Strap resistances estimated from the drawn geometry (0.10, 0.04 and 0.10 ohm) and
       run once at ss_hot and 1.7 V, a loss of 0.04 dB (signoff sim pout, extracted
       core).
     - the recorded run in the design notes
   * - 22
     - minor
     - The G3 wire load sat only among the core wire estimates, which leave pa_top once
       the core is drawn.
     - A 15 fF G3 route estimate in pa_route, as D and DRV have.
     - pa_top, every bench
   * - 23
     - serious
     - Level rows as steps from code 11 at every corner, against a mechanism that holds
       each low code's level: code 11 spreads 3.1 dB over the corners, so a fixed code 10
       could not lie within 1.5 dB of code 11 less 3 dB at all of them.
     - Steps of -3, -6 and -12 dB within 1.5 dB at tt only. At every corner each code lies
       at least 1.5 dB below the code above it, and code 00 between -6 and 3 dBm. The
       spread of each code over the corners is printed.
     - own rows mode_step_10, mode_step_01 and mode_step_00 at tt, mode_gap and
       mode_pout_00 at every corner (level bench); the spread is printed by
       tests/run_all.sh (doc/datasheet_table.py --modes)
   * - 24
     - serious
     - A code change under carrier: VC2's capacitance held only by the replica gives a
       settling time of 7 to 20 ns, so a level measured in a 60 ns slot after a step has
       not settled, and the same decay shows in the ring bench at code 00.
     - Each level in its own run, the code held from the start and PD released as in
       func. Code steps under carrier in the stress bench at ff_hot. The ring bench also
       at code 00. The replica current chosen for a settled level within the run.
     - level bench (its settle check between the last two windows, the low codes run to
       400 ns); own rows mode_vc2_step and the stress rows at ff_hot with the code steps;
       mode_ring_00 at every corner, which is not met (0.14 to 0.38 against 0.1) and stands
       in signoff/pending with three recorded replica sizes (design notes, Ringing at code 00)
   * - 25
     - serious
     - PDC at code 00 over 15 mW: the mirror ratio acts only on M3's quiescent current,
       while most of the driver's current follows the gate swing.
     - At the low codes the drive-set current itself falls. As built: the IBIAS diode
       three times as wide at codes 10, 01 and 00 (VB3 lower), and at code 00 a second
       gate shunt that halves M3's gate swing (design notes, Power modes). The replica and
       the code current are counted.
     - own rows mode_pdc_00 and mode_pae_10 at tt
   * - 26
     - serious, did not hold when run
     - The m merge removes the spurious junction loss of the nf merge, which was expected
       to let B1 fall near zero. Run by the review (signoff sim stab on the m-merged
       extraction, every corner): B1 0.072 to 0.078, K 2.23 to 4.72, worst mismatch
       sample 1.82 at ff_cold.
     - No change to the plan. stab runs at every corner on the m-merged netlist, and at
       each code at ff_cold. On the core with the power modes: B1 0.078 to 0.084, K 2.17 to
       4.38, worst mismatch sample 1.94 at ff_cold; at the low codes at ff_cold K 4.5 to 9.4
       and B1 0.083 to 0.084 (CI run of 22ebefe).
     - own rows stab_k, stab_b1, stab_k_mismatch; mode_stab_k and mode_stab_b1 at each
       code at ff_cold
   * - 27
     - serious
     - A MODE pin left open: a floating gate near mid-rail draws current from the logic
       supply, fed through about 14 kohm, and pd_current is exceeded.
     - Each MODE pin has a pull-down of about 200 kohm to VSS, fed from the pin, so an
       open pin reads 0 and draws nothing from the logic supply.
     - make crossings: corners mode_open_ff_hot and mode_open_ss_cold, running and in
       power-down (design notes, Power modes)
   * - 28
     - minor
     - Magic gives a shared diffusion's area to one finger, and fingers alternate in
       orientation.
     - Each merged instance carries the drain-side and the source-side totals divided by
       N, fingers turned to one orientation first.
     - the merge test (make merge-check) and tests/test_merge_fingers.py
   * - 29
     - minor
     - The rugged rows ran at ff_hot only, while the largest current and drain swing are at
       ff_cold, and eight phases in one deck would run about 10 CPU minutes in one thread.
     - Rugged rows at ff_hot and ff_cold, 2.44 GHz, one run per phase so that the phases
       run side by side.
     - own rows rugged_lv, rugged_hv_ds and rugged_hv_g at ff_hot and ff_cold
   * - 30
     - serious
     - Budget of the differential IP: Lf's DC loss had been counted as carrier, so +3 dB was a
       ceiling. The single-ended network passes 78 % and the balun at best 77 %. First cut,
       untuned, at the single-ended load: 14.45 dBm and 29.4 % at tt, 12.1 to 12.9 dBm and
       22.5 to 24.5 % at ss_hot and 1.7 V.
     - Rows set from the first cut (13 dBm at tt, 12 dBm and 25 % over the band at 1.7 V).
       The load per half was lowered and the tap network and the traps designed, then tuned
       at ss_hot and 1.7 V (design notes, Differential stage).
     - own rows diff_carrier_tt, diff_pout_1v7 and diff_pae of signoff/pa_diff.toml
   * - 31
     - serious
     - The secondary's cold end on die VSS and both sources returned at the board: the load
       current crosses the ground bond, 85 mV of carrier on die VSS drives one half harder,
       and H2 is -21.5 dBc at tt.
     - The drive is returned to die VSS in every bench, as an on-chip pre-driver would drive
       it, and the secondary's cold end is the port RFGND on its own bond.
     - own rows diff_h2 and diff_h2_mismatch; the board-returned drive in make diff-corners
   * - 32
     - serious
     - The tap capacitor alone cannot set the 2 f0 termination: each half's common-mode
       inductance L1 (1 - k12) resonates with the drain's 1.4 pF near 2 f0, the drain's 2 f0
       reached 0.50 V and k12 of -0.1 against +0.3 moved tt by 0.6 dB and 2.6 points.
     - The tap feed coil and capacitor make each half's common-mode path series resonant at
       2 f0. The balun's geometry and k12 are stated in cells/balun.spice, and k12 = +0.3 is
       a recorded run at tt and ss_hot.
     - diff_pae, diff_carrier_tt; corners tt_k12 and ss_hot_k12 of make diff-corners
   * - 33
     - minor
     - The balun passes the third harmonic, -16 to -19 dBc at tt.
     - A series 3 f0 trap from RFOUT to the cold end. The interwinding capacitance then
       left the second harmonic at -39 dBc at tt, which a series 2 f0 trap across the drains
       takes to -54 dBc (design notes, Differential stage).
     - own row diff_harmonics and diff_h2
   * - 34
     - minor
     - Rugged rows at ff_hot only repeat row 29, and sixteen two-core runs of 300 ns would
       cost about half an hour of CI.
     - Ruggedness of pa_diff at ff_hot and ff_cold, eight phases, run by make diff-corners
       and recorded in the datasheet. The CI rows of pa_diff run at the corners where each
       binds.
     - make diff-corners (rugged rows of extra/diff_corners.toml)
   * - 35
     - minor
     - A planted fault that swaps the phase of the bench sources tests the stimulus, not
       the new parts.
     - The fault reverses half B's primary winding in cells/balun.spice.
     - fault balun_half_b_reversed, caught by diff_carrier_tt
   * - 36
     - serious
     - Tuning MID at the carrier does not give zero-voltage switching. With a MID coil the
       drain at turn-on fell only from 2.90 to 2.85 V at tt, because M2 is at or below
       threshold over the quarter cycle before turn-on and the charge dumped is D's own.
     - The MID coil stays as a way to return MID's charge (about 2.5 mW at tt), with its own
       line in the loss budget. The drain voltage at turn-on is printed at every corner and
       judges nothing.
     - pae_tt, diff_pae_tt; v_on_sheet, diff_v_on_sheet; the loss budgets of both variants
   * - 37
     - serious
     - Zero-voltage switching with D's 0.88 pF needs about 51 ohm, 87 mW at 1.8 V and about
       18.8 dBm at ff_cold and 1.9 V, against pdc, pout_high and the spread. Holding
       14 dBm allows at most 0.29 pF at D, and the core alone had 0.43 pF.
     - The load is not lowered. M2 is redrawn instead for less fixed capacitance at D
       (0.38 to 0.23 pF in the core, layout notes), and the network is retuned within the
       window.
     - pdc, pout_high and the spread goal in every CI; v_on_sheet
   * - 38
     - serious
     - A 45 % PAE target at tt has no budget: everything but switching sums to about
       16 mW, so 45 % needs the switching loss cut by about 69 %.
     - pae_tt and diff_pae_tt at 40 %, from a line-by-line budget. 45 % stays beyond this
       step.
     - pae_tt, diff_pae_tt; the loss budgets of both variants
   * - 39
     - minor
     - With the coil MID is no longer held at VC2 less a threshold, and MID less G1 rose to
       1.32 V at tt and 1.65 V at ff_hot and 1.9 V in the first try.
     - MID's swing enters the stress scan of M1, through PD edges and code changes and into
       the rugged loads.
     - stress_lv, rugged_lv, diff_stress_lv
   * - 40
     - minor
     - MID leaves the core and carries about 10 mA RMS of coil current, with no route
       estimate and no strap check.
     - 30 fF of route at each MID pin in the MID network cells, and the MID strap checked
       against the pin current at the worst rugged point of both variants.
     - cells/pa_midnet.spice and cells/pa_diff_midnet.spice; layout notes, Currents at the
       worst rugged point
   * - 41
     - minor
     - The coil from MIDA to MIDB has no DC block, so an unbalanced drive may push DC between
       the halves.
     - The unbalanced run prints the DC through the coil: 0.6 mA at tt with RFINN 1 dB weaker
       and 10 degrees late, against the 51 mA that the IP draws. No MIM was added.
     - diff_mid_dc_sheet of the diff_unbalanced bench
