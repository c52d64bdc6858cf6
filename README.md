# pipcasc

pipcasc is a 2.4 GHz cascode class-E power amplifier for the IEEE 802.15.4 transmitter of a
low-power radio on SKY130. It comes in two variants on the same drawn core, pa_core:

- the single-ended IP, pa_top, which takes the carrier from a 50 ohm source at 0 dBm
  available power and delivers at least 10 dBm into 50 ohm from 2.405 to 2.48 GHz;
- the differential IP, pa_diff_top, two cores in antiphase with an integrated transformer
  balun, which takes 0 dBm available on each of two inputs and delivers at least 13 dBm
  into a single-ended 50 ohm port.

Both run from one supply of 1.7 to 1.9 V, at -40 to 105 C. A power-down pin turns them off,
and a static two-bit code sets four output levels, full power and about 3, 6 and 12 dB below
it.

The output stage is a Yoo-Huang cascode: a thin-oxide nfet_01v8 switch (M1) under a
thick-oxide nfet_g5v0d10v5 in common gate (M2), which takes the drain swing. A tuned cascode
driver (M3 under M4) switches it. A coil at the cascode's middle node MID returns the charge
that MID would otherwise dump into the switch each cycle. Every coil is a lumped model with
Q = 10 outside the core, and every resistor and capacitor is the PDK's (res_high_po,
cap_mim_m3_1).

The stage switches hard. The drain is still at about 2.7 V (tt, single-ended) when the
switch turns on, because zero-voltage switching with the cascode's drain capacitance would
need a load that delivers far more than the 14 dBm that the specification's spread allows
(datasheet, Changes from the 0.13 um original). PAE at full power is 41.5 % single-ended and
40.7 % differential at tt.

### Single-ended IP

```
  VDD ─┬─ Rd ─┬── Ld ──┐             ┌── Lf ──┐
       │     Cd        │             │        VDD, 80 pF at the foot
       │               │ DRV         │ D
 RFIN ─ Cin ─ Lin ─┬─┤M3   M4├─┴─ Cc ─┬─┤M1   M2├─┴─ Lx ─ C0 ─┬─ Lm ─┬─ RFOUT (50 ohm)
                  Cp   │     VC4       │      VC2      │        Cm  ║Ct  Ctrap
            Rsh to VB3 │          Rg to switch bias    │        │        Ltrap
                       VSS             └── Cfb ─ Rfb ──┘        VSS      VSS
                                          MID ─ Lmid 3.4 nH ─ Cmid 7.3 pF ─ VSS
      ╰──────────────── pa_core (drawn): M1 to M4, Cc, Rsh, Rg and the bias ───────╯
  bias in pa_core: supply RC filter, logic supply, PD buffer and release delays, switched
           cascode dividers (VC2, VC4), replica switch bias, IBIAS mirror for M3
  modes in pa_core:
     MODE1, MODE0 ─ 200 k pull-downs ─ RC ─ inverters ─ decoder (with PD) ─┬─ top_n: VC2 divider at code 11
                                                                           ├─ code switches
     IBIAS mirror fingers ─ code switches ─ thick PMOS mirror (x6.25) ─ M2 replica ─ VC2 at codes 10, 01, 00
     IBIAS diode x3 at codes 10, 01, 00 (VB3 lower); second gate shunt Rsh2 + 3.2 pF at code 00
     VC2 sense at code 00: one M2 finger, its current mirrored x2 into the PMOS mirror's diode
  pa_outnet: Lf, Lx, C0, the L-match Cm and Lm with the 3 f0 tank Ct, the 2 f0 trap Ctrap
           and Ltrap, and the 3 kohm drain-to-gate feedback
  pa_midnet: the MID coil and its DC block, with the route of MID
  rest of pa_top: Lin, Ld, Cin, Cp, Cd, the supply decoupling and 2.4 ohm + 200 pF of
           damping for the bond-wire resonance
```

### Differential IP

```
 RFINP ─ Cin ─ Lin ─┬─ pa_core A ── DA ──┬──────── Lp1 ═╗      ┌── RFOUT ─┬─ 3 f0 trap ─┐
                    Cp                   ├ 2 f0 trap    ║   Ls ═╣         1.4 pF         │
 VDD ─ 0.2 nH ─┬─ CT (2.7 pF to VSS) ────┤ (8 nH,       ║      │         │              │
              9 pF                       │  147 fF)     ║      └── RFGND ─┴──────────────┘
 RFINN ─ Cin ─ Lin ─┬─ pa_core B ── DB ──┴──────── Lp2 ═╝          (own bond to the board)
                    Cp
 each half: driver tank and 3 kohm drain-to-gate feedback as in pa_top
 MIDA ─ Lmid 4.4 nH ─ MIDB (pa_diff_midnet): returns the charge of MID's differential swing
 PD, MODE1, MODE0, IBIAS (100 uA, joined), VDD and VSS shared by both cores
```

The balun (cells/balun.spice) has a one-turn primary split at its far side by the centre tap
CT, 1.9 nH a half with the halves coupled at -0.1, and a one-turn secondary of 1.4 nH stacked
under it, coupled 0.75 to the whole primary, with 150 fF between the windings. Its cold end
RFGND is a port of its own, bonded to the board's ground and never joined to VSS on the die.
The design assumes 1 nH and 0.1 ohm for that bond. With 0.2 nH and 0.05 ohm the second
harmonic rises by several dB (datasheet, Differential version).

## Layout

pa_core is drawn by layout/pa_core.tcl from the PDK's device generators, 1167 x 382 um, with
the switch pair at the right edge and the PD logic furthest from it (doc/layout.rst).
M2's stripes carry met1 over 70 % of their length only, drain and source from opposite ends,
which keeps D's fixed capacitance in the core at 230 fF (380 fF with full stripes). The
picture was made by layout/plot_layout.py from the built layout (`make layout-picture`).
`make layout` also writes the core's LEF abstract, build/layout/pa_core.lef, with Magic's
`lef write -hide` (layout/pa_core_lef.tcl): its eleven pins on their metal and the rest of
the cell as obstructions, so that the core can be placed.

![pa_core as drawn](doc/pa_core_layout.png)

signoff/pa_core.toml passes DRC (the KLayout deck and Magic), LVS, the extraction and the
check of the LEF, and its planted fault (the MID strap left out) fails LVS. Every row of signoff/pa.toml is simulated
on signoff's extraction of this layout, with each device's identical fingers merged back
into one instance by layout/merge_fingers.py. The merged instance keeps one finger's w and l
and takes m = mult = N for its N fingers, with the drain and source junctions per finger, so
that every finger keeps its own body resistance and the mismatch is that of the whole device.
`make merge-check` compares M1 and M2 merged and finger by finger in ngspice, and the design
notes compare the whole stage. signoff/pa_diff.toml simulates both cores of the differential
IP on the same merged extraction. The coils, the balun and the passives outside the core are
judged on the schematic.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds and extracts the core, then runs the func bench of the single-ended IP at tt and prints Pout, PDC and PAE |
| `make layout` | draws pa_core into build/layout with Magic and writes its LEF abstract |
| `make extracted` | extracts the drawn core with signoff and merges the fingers into build/merged |
| `make merge-check` | compares M1 and M2 merged with their extracted fingers at tt (drain current on, drain admittance at 2.44 GHz off and on), each within 1 % |
| `make test` | builds and extracts the core, runs the merge check, then the measurement tests and `signoff run` on each configuration in signoff/ side by side, prints the spread of each power code over the corners and signoff/pending, and closes with one count of passed and failed items |
| `make crossings` | runs the benches at the crossings of the ranges, with IBIAS open and with both MODE pins open (extra/crossings.toml, outside CI) and prints one table |
| `make diff-corners` | runs the differential IP's pout and pdc benches at every corner and both supplies, the eight rugged phases at ff_hot and ff_cold, the drive returned at the board, the balun with k12 = +0.3, the RFGND bond at 0.2 nH, the unbalanced drive and a sweep of the imbalance, and the differential loss budget (extra/diff_corners.toml, outside CI), and prints its table |
| `make layout-picture` | redraws doc/pa_core_layout.png from the built layout |
| `make datasheet-runs` | runs the datasheet benches at tt on the extracted core (extra/datasheet.toml) and the model at the low codes at ss_hot, ss_cold, ff_hot and ff_cold, prints their figures and the area estimate, and redraws doc/datasheet_waveforms.png |
| `make datasheet-plots` | draws the model's curves against the transistor points (doc/datasheet_band.png, doc/datasheet_sweeps.png, doc/datasheet_modes.png) from the sign-off run that `make test` leaves in build/signoff/pa and from `make datasheet-runs` |

The tools needed are ngspice 45, Magic, Icarus Verilog, Python 3 with numpy, pytest and
matplotlib, GNU make, patch, the
SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every
corner and judges each figure against the specification. Only a run that ends in SIGNOFF PASS
is signed off. While rows stay open in signoff/pending, the run ends in SIGNOFF OPEN.

The IP has no clocked logic. PD drives transistor switches and inverters inside the core, so
no reset test in Icarus and no OpenROAD flow apply. The only SystemVerilog is the behavioural
model below.

## Model

model/pa_model.sv is a timed real-number model of the stage. It takes VDD, temperature,
frequency, the power code and PD, and gives Pout, PAE, DC power and the second and third harmonics. PD
asserted gives no carrier and the power-down current. After PD is released the carrier
appears after the wake-up time measured on transistors. The model solves the drain and MID
over one carrier period by harmonic balance: M1 and M2 as current tables, the capacitance of
D and MID, every passive at the drain (pa_outnet) through its measured response at each
harmonic, and the network at MID (pa_midnet) as its measured admittance from MID to ground
at each harmonic, driven by the switch-gate waveform of the driver. DC power is the output
stage's current from that solution plus the driver and bias currents.

The sign-off bench model (model/model_bench.py, a command bench of signoff/pa.toml) makes the
parameters at each corner from block runs through signoff's header and netlist, so that pa_core
is its extraction: DC sweeps of M1 and M2 with MID forced, an AC run of the core's capacitance,
an AC run of pa_outnet alone, an AC run of pa_midnet alone with an operating point for its
DC conductance (model/network_mid_ac.sp), an AC run of the carrier to the switch gate, and a
transient of the driver into the switch gate from power-down. It writes pa_model.params into the run
folder, runs the model in Icarus at 2.405, 2.44 and 2.48 GHz at the corner's supply and at
1.7 V, and at tt also runs pa_top on transistors at the three frequencies and prints the
largest difference (pout_error_db). Each low code has its own M2 table (VC2 from the
replica), gate waveform and driver current, from the same M2 sweep and driver transient run
with that code, and the model's Pout at each code at 2.44 GHz is compared with the Pout of
that transient (code_error_db). The low codes are run at tt, where model_code_error judges
them; `make datasheet-runs` runs them at the other corners for the datasheet (bench
model_codes of extra/datasheet.toml). The block decks run as jobs side by side, each in its
own folder with one ngspice thread. Each M2 and M1 sweep starts from its circuit's operating
point, read in as nodesets, because under the HSPICE compatibility that the kit needs ngspice
solves every point of a dc sweep from scratch. The model's own Pout at 1.7 V and PAE are judged at every
corner by own rows, and the planted fault with M1 drawn at L 0.5 um fails the first of them.
tests/pa_model_tb.sv checks the model against a parameter set with a hand-calculated answer,
and checks that a capacitance entered as the MID network gives the same answer as the same
capacitance added to MID's own.
The M2 sweeps step MID by 50 mV, and core_ac.sp also reads M1's gate-to-MID capacitance
against the gate bias, which the model counts as charge that the switch gate drives into MID.

The model has a differential mode for pa_diff_top, set by `halves 2` in its parameter file.
In balance the odd harmonics of the drains are differential and the even ones common mode,
so one half is solved by harmonic balance against half the primary's differential impedance
at odd harmonics and its common-mode impedance at even ones. Both come from AC runs of
pa_diff_outnet alone, with the drains driven in antiphase and in phase
(model/network_diff_ac.sp). pa_diff_midnet is run alone in the same way
(model/network_mid_diff_ac.sp). With MIDA and MIDB in antiphase each half sees half the
differential impedance, which serves the odd harmonics, and with both in phase the common-mode
admittance, which serves the even harmonics and DC. Pout is the fundamental through the
balun's transfer measured in antiphase. PDC is both halves, both drivers and the bias, and
PAE takes Pin = 2 mW. Its command bench, model/model_diff.py, imports the block runs of
model/model_bench.py, runs the differential network, drive and band decks, and prints
pout_error_db for diff_model_pout, the largest difference from pa_diff_top on transistors at
tt over the band.
tests/pa_model_diff_tb.sv checks the mode against a hand-calculated answer and the MID
network as the single-ended testbench does.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 dBm available from 50 ohm | carrier, 2.405 to 2.48 GHz |
| RFOUT | output | at least 10 dBm into 50 ohm | to the antenna or balun |
| VDD | supply | 1.7 to 1.9 V | both stages and the bias |
| VSS | ground | 0 V | substrate and return |
| PD | input | 1.8 V CMOS, high is power-down | turns both stages and the bias currents off, whatever the code |
| MODE1 | input | 1.8 V CMOS, about 200 kohm to VSS inside | power code, high bit |
| MODE0 | input | 1.8 V CMOS, about 200 kohm to VSS inside | power code, low bit |
| IBIAS | input | 50 uA into the pin | reference of the driver mirror |

The testbenches feed VDD through 1 nH and 0.1 ohm, return die VSS to the board through
0.2 nH and 0.05 ohm (the largest ground bond that the IP is simulated with), drive RFIN from
a sine behind 50 ohm (0.632 V open-circuit amplitude), force IBIAS from a current source
returned to the supply, and drive PD from 1.8 V behind 1 kohm with 200 ps edges. MODE1 and
MODE0 are tied high behind 1 kohm (code 11, full power, on which every row of the
specification is judged) except in the benches of the low codes.

| Code (MODE1 MODE0) | Level | Set by |
|---|---|---|
| 11 | full power | VC2 from the supply divider |
| 10 | about 3 dB below code 11 | VC2 from the M2 replica, driver mirror diode three times as wide |
| 01 | about 6 dB below code 11 | as code 10, less replica current |
| 00 | about 12 dB below code 11 | as code 01, less replica current, M3's gate swing halved by a second shunt |

An open MODE pin reads 0. The code may change under carrier.

The differential IP has these ports:

| Port | Direction | Level | Function |
|---|---|---|---|
| RFINP, RFINN | input | 0 dBm available from 50 ohm on each, in antiphase, referred to the cores' VSS | carrier, 2.405 to 2.48 GHz |
| RFOUT | output | at least 13 dBm into 50 ohm at tt | the balun's secondary, to the antenna |
| RFGND | output return | its own bond to the board's ground | the secondary's cold end, never joined to VSS on the die |
| VDD, VSS | supply, ground | 1.7 to 1.9 V, 0 V | both cores and the balun's centre tap |
| PD, MODE1, MODE0 | input | 1.8 V CMOS | as the single-ended IP, to both cores |
| IBIAS | input | 100 uA into the pin | the two cores' IBIAS pins joined, each mirror takes half |

Its benches (benches/diff_board.inc) drive each input from a sine behind 50 ohm with 0.632 V
open-circuit amplitude, the two in antiphase and returned to die VSS, as an on-chip
pre-driver would drive them. RFGND reaches the board through 1 nH and 0.1 ohm of its own.
The rest of the fixture is that of the single-ended benches. `make diff-corners` also runs
the drive returned at the board.

## Files

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits: pa_core (the drawn core, one flat schematic), pa_outnet (feed, series network, match, harmonic filter and drain feedback), pa_midnet (the MID coil and its DC block), coil (lumped Q = 10 model), pa_top; for the differential IP balun (the transformer with its geometry), pa_diff_outnet (balun, tap network, traps and drain feedback), pa_diff_midnet (the coil from MIDA to MIDB) and pa_diff_top |
| model/ | the behavioural model, its runner, the model benches (single-ended and differential) and their block decks |
| layout/ | the Magic scripts that draw pa_core and write its LEF, the finger merge for its extraction and its ngspice check, and the layout picture script |
| benches/ | ngspice testbenches (func, pout, pdc, stress, rugged, level, stab, ring, and core for pa_core alone), the shared board fixture, level_bench.py, which runs the four codes of the level bench side by side, spicejobs.py, which fills deck templates and runs ngspice for the level and model benches, and pameas.py, which measures what the benches write; the diff_ benches of the differential IP with their fixture and device list, and mixed_mode.py, which turns its three-port S-parameters into differential and common-mode K and B1 |
| signoff/ | the sign-off configurations (pa, pa_core and pa_diff), the locked limits and the pending list |
| extra/ | the crossings configuration, its plan, the open-IBIAS deck and the table script, the datasheet configuration with its decks, measurement and area scripts, and the differential IP's corner configuration with its board-returned deck |
| tests/ | tests of the measurements and scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes, the layout notes, the results table script and the datasheet plot script |

## Results and sign-off

All figures below come from one `make test` of commit 0646d0a on a clean clone (CI, 24 min
20 s of wall time on 8 cores, with the machine to itself: 1094 s in the spec check of
signoff/pa.toml and 336 s in its planted faults, with pytest and signoff/pa_core.toml beside
them).
Rows named model_ are figures of the behavioural model, whose parameters come from block
runs on the extracted core, so their x names that netlist and not a transistor run. Every
measured row was simulated on the extracted core (x): signoff's extraction of the drawn
pa_core with each device's identical fingers merged into one instance with m = mult = N,
which the run's values.csv lists as the configured netlist, with the coils and the
passives of pa_top from the schematic. The table was printed by doc/results_table.py from
that run's build/signoff/pa/spec/values.csv. Where a row has mismatch samples, the worst of
its eight samples is shown. Rows with mode1 and mode0 are taken at that code; the others at
code 11, full power. The verdicts are signoff's own.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| carrier_tt | >= 10 | dBm | 12.75 x |  |  |  |  |
| carrier | >= 10 | dBm | 12.75 x | 11.01 x | 12.37 x | 12.75 x | 13.83 x |
| pout_1v7 (vdd=1.7) | >= 10 | dBm | 11.95 x | 10.77 x | 12.29 x | 11.22 x | 12.57 x |
| pae (vdd=1.7) | >= 25 | % | 35.86 x | 32.02 x | 37.06 x | 33.01 x | 38.18 x |
| pae (vdd=1.9) | >= 25 | % | 36.07 x | 33.66 x | 36.78 x | 34.18 x | 37.94 x |
| pout_low (vdd=1.7) | >= 10 (stretch) | dBm | 11.95 x | 10.77 x | 12.29 x | 11.22 x | 12.57 x |
| pout_low (vdd=1.9) | >= 10 (stretch) | dBm | 13.28 x | 12.39 x | 13.58 x | 12.65 x | 13.79 x |
| pout_high (vdd=1.7) | <= 14 (stretch) | dBm | 12.08 x | 11.07 x | 12.41 x | 11.3 x | 12.62 x |
| pout_high (vdd=1.9) | <= 14 (stretch) | dBm | 13.41 x | 12.63 x | 13.71 x | 12.75 x | 13.84 x |
| harmonics | <= -30 (stretch) | dBc | -37.33 x |  |  |  |  |
| pdc | <= 90 | mW | 48.6 x |  |  |  |  |
| stress_lv | <= 1.95 | V |  |  |  | 1.843 x |  |
| stress_hv_ds | <= 10.5 | V |  |  |  | 2.767 x |  |
| stress_hv_g | <= 5.5 | V |  |  |  | 2.027 x |  |
| stab_k | >= 1 |  | 2.806 x | 4.383 x | 2.905 x | 3.021 x | 2.173 x |
| stab_b1 | >= 0 |  | 0.0803 x | 0.07815 x | 0.07784 x | 0.08363 x | 0.08335 x |
| model_pout | <= 1 | dB | 0.3407 x |  |  |  |  |
| ring_ratio | <= 0.1 |  | 0.05895 x | 0.0948 x | 0.08 x | 0.03574 x | 0.02627 x |
| idle_ma | <= 8 | mA | 3.068 x |  |  |  |  |
| stab_k_mismatch | >= 1 |  |  |  |  |  | 1.945 x |
| pd_current | <= 10 | uA | 5.838 x | 4.905 x | 5.165 x | 7.401 x | 7.123 x |
| model_pout_1v7 | >= 10 | dBm | 12.39 x | 11.29 x | 12.55 x | 11.94 x | 12.93 x |
| model_pae | >= 25 | % | 39.27 x | 35 x | 40.07 x | 37.29 x | 41.88 x |
| mode_step_10 | >= -4.5 and <= -1.5 | dB | -2.83 x |  |  |  |  |
| mode_step_01 | >= -7.5 and <= -4.5 | dB | -5.821 x |  |  |  |  |
| mode_step_00 | >= -13.5 and <= -10.5 | dB | -12.24 x |  |  |  |  |
| mode_gap | >= 1.5 | dB | 2.83 x | 2.528 x | 3.414 x | 1.758 x | 3.022 x |
| mode_pout_00 | >= -6 and <= 3 | dBm | 0.5138 x | -0.8665 x | -2.379 x | 1.605 x | 1.471 x |
| mode_pdc_00 | <= 15 | mW | 14.41 x |  |  |  |  |
| mode_pae_10 | >= 20 | % | 25.01 x |  |  |  |  |
| mode_vc2_step | <= 1.001 |  |  |  |  | 1 x |  |
| mode_stab_k (mode0=0 mode1=0) | >= 1 |  |  |  |  |  | 9.372 x |
| mode_stab_k (mode0=0 mode1=1) | >= 1 |  |  |  |  |  | 4.54 x |
| mode_stab_k (mode0=1 mode1=0) | >= 1 |  |  |  |  |  | 5.379 x |
| mode_stab_k (mode0=1 mode1=1) | >= 1 |  |  |  |  |  | 2.173 x |
| mode_stab_b1 (mode0=0 mode1=0) | >= 0 |  |  |  |  |  | 0.08289 x |
| mode_stab_b1 (mode0=0 mode1=1) | >= 0 |  |  |  |  |  | 0.08369 x |
| mode_stab_b1 (mode0=1 mode1=0) | >= 0 |  |  |  |  |  | 0.08384 x |
| mode_stab_b1 (mode0=1 mode1=1) | >= 0 |  |  |  |  |  | 0.08335 x |
| mode_ring_00 (mode0=0 mode1=0) | <= 0.1 |  | 0.2569 x | 0.3751 x | 0.2987 x | 0.2338 x | 0.1427 x |
| mode_pout_11_sheet |  (stretch) | dBm | 12.75 x | 11.01 x | 12.37 x | 12.75 x | 13.83 x |
| mode_pdc_11_sheet |  (stretch) | mW | 48.77 x | 35.61 x | 43.38 x | 51.43 x | 59.69 x |
| mode_pae_11_sheet |  (stretch) | % | 36.61 x | 32.66 x | 37.48 x | 34.7 x | 38.78 x |
| mode_pout_10_sheet |  (stretch) | dBm | 9.923 x | 8.264 x | 7.405 x | 10.99 x | 10.81 x |
| mode_pdc_10_sheet |  (stretch) | mW | 35.28 x | 27.74 x | 26.76 x | 40.23 x | 40.41 x |
| mode_pae_10_sheet |  (stretch) | % | 25.01 x | 20.57 x | 16.82 x | 28.77 x | 27.32 x |
| mode_pout_01_sheet |  (stretch) | dBm | 6.932 x | 5.736 x | 3.991 x | 8.726 x | 7.721 x |
| mode_pdc_01_sheet |  (stretch) | mW | 27.12 x | 22.26 x | 19.97 x | 32.46 x | 30.68 x |
| mode_pae_01_sheet |  (stretch) | % | 14.51 x | 12.34 x | 7.546 x | 19.89 x | 16.03 x |
| mode_pdc_00_sheet |  (stretch) | mW | 14.41 x | 11.95 x | 11.37 x | 15.92 x | 16.34 x |
| mode_pae_00_sheet |  (stretch) | % | 0.8717 x | -1.514 x | -3.711 x | 2.808 x | 2.467 x |
| model_pout_code_11_sheet |  (stretch) | dBm | 13.07 x |  |  |  |  |
| model_pdc_code_11_sheet |  (stretch) | mW | 47.29 x |  |  |  |  |
| model_pout_code_10_sheet |  (stretch) | dBm | 10.13 x |  |  |  |  |
| model_pdc_code_10_sheet |  (stretch) | mW | 35.26 x |  |  |  |  |
| model_pout_code_01_sheet |  (stretch) | dBm | 7.422 x |  |  |  |  |
| model_pdc_code_01_sheet |  (stretch) | mW | 27.3 x |  |  |  |  |
| model_pout_code_00_sheet |  (stretch) | dBm | 1.38 x |  |  |  |  |
| model_pdc_code_00_sheet |  (stretch) | mW | 14.74 x |  |  |  |  |
| rugged_lv (phase=0) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=135) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=180) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=225) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=270) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=315) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=45) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_lv (phase=90) | <= 1.95 | V |  |  |  | 1.842 x | 1.836 x |
| rugged_hv_ds (phase=0) | <= 10.5 | V |  |  |  | 3.908 x | 4.61 x |
| rugged_hv_ds (phase=135) | <= 10.5 | V |  |  |  | 2.99 x | 3.26 x |
| rugged_hv_ds (phase=180) | <= 10.5 | V |  |  |  | 3.296 x | 3.699 x |
| rugged_hv_ds (phase=225) | <= 10.5 | V |  |  |  | 3.298 x | 4.001 x |
| rugged_hv_ds (phase=270) | <= 10.5 | V |  |  |  | 2.291 x | 2.873 x |
| rugged_hv_ds (phase=315) | <= 10.5 | V |  |  |  | 3.234 x | 4.063 x |
| rugged_hv_ds (phase=45) | <= 10.5 | V |  |  |  | 3.888 x | 4.202 x |
| rugged_hv_ds (phase=90) | <= 10.5 | V |  |  |  | 3.034 x | 3.247 x |
| rugged_hv_g (phase=0) | <= 5.5 | V |  |  |  | 2.826 x | 3.483 x |
| rugged_hv_g (phase=135) | <= 5.5 | V |  |  |  | 2.23 x | 2.389 x |
| rugged_hv_g (phase=180) | <= 5.5 | V |  |  |  | 2.514 x | 2.845 x |
| rugged_hv_g (phase=225) | <= 5.5 | V |  |  |  | 2.463 x | 3.13 x |
| rugged_hv_g (phase=270) | <= 5.5 | V |  |  |  | 1.933 x | 1.962 x |
| rugged_hv_g (phase=315) | <= 5.5 | V |  |  |  | 2.057 x | 2.842 x |
| rugged_hv_g (phase=45) | <= 5.5 | V |  |  |  | 2.916 x | 3.17 x |
| rugged_hv_g (phase=90) | <= 5.5 | V |  |  |  | 2.359 x | 2.494 x |
| rugged_pload (phase=0) |  (stretch) | dBm |  |  |  | 7.285 x | 8.557 x |
| rugged_pload (phase=135) |  (stretch) | dBm |  |  |  | 5.691 x | 6.171 x |
| rugged_pload (phase=180) |  (stretch) | dBm |  |  |  | 7.475 x | 8.142 x |
| rugged_pload (phase=225) |  (stretch) | dBm |  |  |  | 9.667 x | 11.38 x |
| rugged_pload (phase=270) |  (stretch) | dBm |  |  |  | 10.12 x | 13.07 x |
| rugged_pload (phase=315) |  (stretch) | dBm |  |  |  | 9.353 x | 11.42 x |
| rugged_pload (phase=45) |  (stretch) | dBm |  |  |  | 6.115 x | 6.831 x |
| rugged_pload (phase=90) |  (stretch) | dBm |  |  |  | 5.669 x | 6.17 x |
| rugged_pdc (phase=0) |  (stretch) | mW |  |  |  | 60.49 x | 71.08 x |
| rugged_pdc (phase=135) |  (stretch) | mW |  |  |  | 29.34 x | 33.71 x |
| rugged_pdc (phase=180) |  (stretch) | mW |  |  |  | 34.79 x | 36.18 x |
| rugged_pdc (phase=225) |  (stretch) | mW |  |  |  | 62.83 x | 66.88 x |
| rugged_pdc (phase=270) |  (stretch) | mW |  |  |  | 84.08 x | 115.9 x |
| rugged_pdc (phase=315) |  (stretch) | mW |  |  |  | 78.11 x | 100.4 x |
| rugged_pdc (phase=45) |  (stretch) | mW |  |  |  | 48.32 x | 52.41 x |
| rugged_pdc (phase=90) |  (stretch) | mW |  |  |  | 36.68 x | 40.1 x |
| model_code_error | <= 1 | dB | 0.8659 x |  |  |  |  |

The goal pout_spread_db (highest less lowest Pout) came to 3.07 dB against 4 dB in the same
run. The same run also printed these figures, which no row judges:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns, PD release to within 1 dB of the final Pout (func) | 60.2 | 84.4 | 86.1 | 45.1 | 43.4 |
| pdc_mw at 2.44 GHz after wake-up (func) | 48.8 | 35.6 | 43.4 | 51.4 | 59.7 |
| drain_peak_v over both band edges and PD edges (stress) | | | | 3.53 | |

The spread of each power code over the corners, as the CI prints it
(doc/datasheet_table.py --modes, same run; the whole table is in the datasheet):

| Code | Lowest (dBm) | Highest (dBm) | Spread (dB) |
|---|---|---|---|
| 11 | 11.01 ss_hot | 13.83 ff_cold | 2.81 |
| 10 | 7.405 ss_cold | 10.99 ff_hot | 3.59 |
| 01 | 3.991 ss_cold | 8.726 ff_hot | 4.73 |
| 00 | -2.379 ss_cold | 1.605 ff_hot | 3.98 |

The thinnest margins are the own row ring_ratio at ss_hot (0.0948 against 0.1), mode_gap at
ff_hot (1.76 dB against 1.5 dB), mode_pdc_00 (14.41 mW against 15 mW), stress_lv at ff_hot
(1.84 V against 1.95 V, on the mode decoder as the supply comes up) and pout_1v7 at ss_hot
(0.77 dB). The crossings of the ranges and the runs with IBIAS open are recorded in
doc/notes.rst; they ran on the extraction of an earlier core, merged with nf, and were not run
again on this one. The open-MODE runs are recorded there too, on this core.

The stage does not reach the ideal class-E drain peak of 3.56 VDD. The drain peaks at 3.39 V at
tt and 1.8 V, 1.88 VDD (datasheet, budget bench at tt, extracted core, make datasheet-runs),
because the cascode's output capacitance near 0 V is several times the 406 fF that the
equations allow at 110 ohm, so the load was lowered to about 70 ohm (see doc/notes.rst).

### What is not met

- mode_ring_00: at code 00, VC2 settles after a kick through the replica's transconductance
  alone, and 20 ns later 0.14 (ff_cold) to 0.38 (ss_hot) of the kick is left against 0.1.
  A replica three times as wide meets it on the schematic (0.057 at ss_hot) but takes
  mode_pdc_00 to about 15.5 mW against 15 mW; the three sizes are recorded in the design
  notes (Ringing at code 00). It stands in signoff/pending, so signoff/pa.toml ends SIGNOFF
  OPEN.

The CI run of 0646d0a passed: pytest 268 passed, signoff/pa.toml ended SIGNOFF OPEN with
mode_ring_00 the only open item of spec (31 of 32 passed), the goal and the three planted
faults caught (the MODE-swap fault by mode_step_10: code 10 lay 5.82 dB below code 11
instead of about 3), signoff/pa_core.toml ended
SIGNOFF PASS, and the run printed signoff/pending and closed with 271 passed and 0 failed.
`signoff run signoff/pa_core.toml --release`, run on the working tree of commit 45b9dc5,
ended SIGNOFF PASS: lock, pex, lvs, drc, spec (2 of 2) and faults (1 of 1). `signoff run signoff/pa.toml --release` was not run: a
release allows nothing open, and signoff/pending holds mode_ring_00, so it stops the
release. Not checked: signoff's drc notes that it runs no antenna rules, and
runs density rules only on a finished tile, which pa_core is not (the coils and most MIMs
lie outside it).
The datasheet is doc/datasheet.rst.

    bash .ci/run
    signoff run signoff/pa.toml --release && signoff run signoff/pa_core.toml --release
