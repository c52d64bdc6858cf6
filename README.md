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

The stage switches hard. The drain is still at about 2.5 V (tt, single-ended) when the
switch turns on, because zero-voltage switching with the cascode's drain capacitance would
need a load that delivers far more than the 14 dBm that the specification's spread allows
(datasheet, Changes from the 0.13 um original). PAE at full power is 41.2 % single-ended and
40.7 % differential at tt (CI run of 031620d, extracted core, reltol 1e-4 and a 5 ps largest
step).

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
harmonic rose from -42.6 to -36.6 dBc at tt (make diff-corners, datasheet, Differential
version).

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

All figures below come from one `make test` of commit 031620d on a clean clone, the CI run
with an empty HOME: 1219 s (20 min 19 s) of wall time on 8 cores, with the machine to
itself. The three configurations ran side by side with pytest: signoff/pa.toml took 954 s in
its spec check and 243 s in its four planted faults, signoff/pa_diff.toml 916 s and 219 s,
and signoff/pa_core.toml 228 s in its spec check. pytest passed 387 tests, every
configuration ended SIGNOFF PASS, signoff/pending was empty, and the run closed with
391 passed and 0 failed.

Rows named model_ are figures of the behavioural model, whose parameters come from block
runs on the extracted core, so their x names that netlist and not a transistor run. Every
measured row was simulated on the extracted core (x): signoff's extraction of the drawn
pa_core with each device's identical fingers merged into one instance with m = mult = N,
which the run's values.csv lists as the configured netlist, with the coils and the
passives outside the core from the schematic. The tables were printed by
doc/results_table.py from that run's build/signoff/pa/spec/values.csv and
build/signoff/pa_diff/spec/values.csv. Where a row has mismatch samples, the worst of its
eight samples is shown. Rows with mode1 and mode0 are taken at that code; the others at
code 11, full power. Every configuration runs ngspice with KLU, reltol 1e-4 and a 5 ps
largest step in its transient decks (design notes, Step dependence of the extracted core).
The verdicts are signoff's own.

### Single-ended IP, signoff/pa.toml

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| carrier_tt | >= 10 | dBm | 12.79 x |  |  |  |  |
| carrier | >= 10 | dBm | 12.79 x | 10.94 x | 12.4 x | 12.7 x | 13.66 x |
| pout_1v7 (vdd=1.7) | >= 10 | dBm | 11.97 x | 10.66 x | 12.29 x | 11.26 x | 12.46 x |
| pae (vdd=1.7) | >= 25 | % | 40.22 x | 35.15 x | 41.28 x | 35.28 x | 40.19 x |
| pae (vdd=1.9) | >= 25 | % | 41.34 x | 38.37 x | 41.83 x | 37.69 x | 41.51 x |
| pout_low (vdd=1.7) | >= 10 (stretch) | dBm | 11.97 x | 10.66 x | 12.29 x | 11.26 x | 12.46 x |
| pout_low (vdd=1.9) | >= 10 (stretch) | dBm | 13.31 x | 12.35 x | 13.63 x | 12.66 x | 13.66 x |
| pout_high (vdd=1.7) | <= 14 (stretch) | dBm | 12.14 x | 11.11 x | 12.47 x | 11.3 x | 12.49 x |
| pout_high (vdd=1.9) | <= 14 (stretch) | dBm | 13.47 x | 12.73 x | 13.8 x | 12.72 x | 13.69 x |
| harmonics | <= -30 (stretch) | dBc | -32.1 x |  |  |  |  |
| pdc | <= 90 | mW | 44.05 x |  |  |  |  |
| stress_lv | <= 1.95 | V |  |  |  | 1.836 x |  |
| stress_hv_ds | <= 10.5 | V |  |  |  | 3.015 x |  |
| stress_hv_g | <= 5.5 | V |  |  |  | 2.285 x |  |
| stab_k | >= 1 |  | 3.698 x | 4.805 x | 3.615 x | 4.078 x | 2.354 x |
| stab_b1 | >= 0 |  | 0.09912 x | 0.09641 x | 0.09595 x | 0.1033 x | 0.1028 x |
| model_pout | <= 1 | dB | 0.301 x |  |  |  |  |
| ring_ratio | <= 0.1 |  | 0.05271 x | 0.08541 x | 0.07543 x | 0.02991 x | 0.02101 x |
| idle_ma | <= 8 | mA | 3.069 x |  |  |  |  |
| stab_k_mismatch | >= 1 |  |  |  |  |  | 1.877 x |
| g1_offset | >= -2 and <= 2 | mV | 0.09918 x | -0.08929 x | 0.01136 x | 0.4091 x | 0.3079 x |
| v_on_sheet |  (stretch) | V | 2.526 x | 2.064 x | 2.406 x | 2.275 x | 2.371 x |
| pd_current | <= 10 | uA | 5.814 x | 4.87 x | 5.153 x | 7.353 x | 7.109 x |
| model_pout_1v7 | >= 10 | dBm | 12.34 x | 11.05 x | 12.49 x | 11.78 x | 12.79 x |
| model_pae | >= 25 | % | 41.2 x | 35.94 x | 42.27 x | 35.28 x | 39.72 x |
| mode_step_10 | >= -4.5 and <= -1.5 | dB | -3.596 x |  |  |  |  |
| mode_step_01 | >= -7.5 and <= -4.5 | dB | -6.454 x |  |  |  |  |
| mode_step_00 | >= -13.5 and <= -10.5 | dB | -12.57 x |  |  |  |  |
| mode_gap | >= 1.5 | dB | 2.858 x | 2.457 x | 3.249 x | 2.358 x | 3.023 x |
| mode_pout_00 | >= -6 and <= 3 | dBm | 0.2276 x | -1.285 x | -1.316 x | 0.1836 x | 1.009 x |
| mode_pdc_00 | <= 15 | mW | 13.77 x |  |  |  |  |
| mode_pae_10 | >= 20 | % | 22.64 x |  |  |  |  |
| pae_tt | >= 40 | % | 41.18 x |  |  |  |  |
| mode_vc2_step | <= 1.001 |  |  |  |  | 1 x |  |
| mode_stab_k (mode0=0 mode1=0) | >= 1 |  |  |  |  |  | 11.28 x |
| mode_stab_k (mode0=0 mode1=1) | >= 1 |  |  |  |  |  | 6.878 x |
| mode_stab_k (mode0=1 mode1=0) | >= 1 |  |  |  |  |  | 7.481 x |
| mode_stab_k (mode0=1 mode1=1) | >= 1 |  |  |  |  |  | 2.354 x |
| mode_stab_b1 (mode0=0 mode1=0) | >= 0 |  |  |  |  |  | 0.1017 x |
| mode_stab_b1 (mode0=0 mode1=1) | >= 0 |  |  |  |  |  | 0.103 x |
| mode_stab_b1 (mode0=1 mode1=0) | >= 0 |  |  |  |  |  | 0.1032 x |
| mode_stab_b1 (mode0=1 mode1=1) | >= 0 |  |  |  |  |  | 0.1028 x |
| mode_ring_00 (mode0=0 mode1=0) | <= 0.1 |  | 0.02803 x | 0.05413 x | 0.04027 x | 0.01649 x | 0.006492 x |
| mode_pout_11_sheet |  (stretch) | dBm | 12.79 x | 10.94 x | 12.4 x | 12.7 x | 13.66 x |
| mode_pdc_11_sheet |  (stretch) | mW | 43.77 x | 31.8 x | 39.49 x | 45.89 x | 52.77 x |
| mode_pae_11_sheet |  (stretch) | % | 41.18 x | 35.87 x | 41.51 x | 38.42 x | 42.15 x |
| mode_pout_10_sheet |  (stretch) | dBm | 9.197 x | 7.573 x | 6.789 x | 10.34 x | 9.893 x |
| mode_pdc_10_sheet |  (stretch) | mW | 32.29 x | 24.74 x | 24.83 x | 38.26 x | 38.76 x |
| mode_pae_10_sheet |  (stretch) | % | 22.64 x | 19.07 x | 15.2 x | 25.68 x | 22.59 x |
| mode_pout_01_sheet |  (stretch) | dBm | 6.339 x | 5.116 x | 3.54 x | 7.939 x | 6.87 x |
| mode_pdc_01_sheet |  (stretch) | mW | 25.05 x | 19.93 x | 18.85 x | 30.3 x | 29.39 x |
| mode_pae_01_sheet |  (stretch) | % | 13.19 x | 11.28 x | 6.682 x | 17.23 x | 13.15 x |
| mode_pdc_00_sheet |  (stretch) | mW | 13.77 x | 11.02 x | 11.86 x | 14.21 x | 16.18 x |
| mode_pae_00_sheet |  (stretch) | % | 0.3907 x | -2.324 x | -2.205 x | 0.304 x | 1.615 x |
| model_pout_code_11_sheet |  (stretch) | dBm | 13.07 x |  |  |  |  |
| model_pdc_code_11_sheet |  (stretch) | mW | 45.28 x |  |  |  |  |
| model_pout_code_10_sheet |  (stretch) | dBm | 9.611 x |  |  |  |  |
| model_pdc_code_10_sheet |  (stretch) | mW | 33.8 x |  |  |  |  |
| model_pout_code_01_sheet |  (stretch) | dBm | 6.893 x |  |  |  |  |
| model_pdc_code_01_sheet |  (stretch) | mW | 26.31 x |  |  |  |  |
| model_pout_code_00_sheet |  (stretch) | dBm | 1.024 x |  |  |  |  |
| model_pdc_code_00_sheet |  (stretch) | mW | 14.55 x |  |  |  |  |
| rugged_lv (phase=0) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=135) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=180) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=225) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=270) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=315) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=45) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_lv (phase=90) | <= 1.95 | V |  |  |  | 1.836 x | 1.832 x |
| rugged_hv_ds (phase=0) | <= 10.5 | V |  |  |  | 4.122 x | 4.623 x |
| rugged_hv_ds (phase=135) | <= 10.5 | V |  |  |  | 3.233 x | 3.426 x |
| rugged_hv_ds (phase=180) | <= 10.5 | V |  |  |  | 3.894 x | 4.258 x |
| rugged_hv_ds (phase=225) | <= 10.5 | V |  |  |  | 4.388 x | 5.337 x |
| rugged_hv_ds (phase=270) | <= 10.5 | V |  |  |  | 3.241 x | 4.523 x |
| rugged_hv_ds (phase=315) | <= 10.5 | V |  |  |  | 2.278 x | 2.973 x |
| rugged_hv_ds (phase=45) | <= 10.5 | V |  |  |  | 3.964 x | 4.462 x |
| rugged_hv_ds (phase=90) | <= 10.5 | V |  |  |  | 3.316 x | 3.832 x |
| rugged_hv_g (phase=0) | <= 5.5 | V |  |  |  | 3.394 x | 3.871 x |
| rugged_hv_g (phase=135) | <= 5.5 | V |  |  |  | 2.6 x | 2.682 x |
| rugged_hv_g (phase=180) | <= 5.5 | V |  |  |  | 3.198 x | 3.487 x |
| rugged_hv_g (phase=225) | <= 5.5 | V |  |  |  | 3.643 x | 4.536 x |
| rugged_hv_g (phase=270) | <= 5.5 | V |  |  |  | 2.419 x | 3.646 x |
| rugged_hv_g (phase=315) | <= 5.5 | V |  |  |  | 1.931 x | 2.059 x |
| rugged_hv_g (phase=45) | <= 5.5 | V |  |  |  | 3.373 x | 3.737 x |
| rugged_hv_g (phase=90) | <= 5.5 | V |  |  |  | 2.656 x | 3.048 x |
| rugged_pload (phase=0) |  (stretch) | dBm |  |  |  | 8.58 x | 9.367 x |
| rugged_pload (phase=135) |  (stretch) | dBm |  |  |  | 5.496 x | 5.957 x |
| rugged_pload (phase=180) |  (stretch) | dBm |  |  |  | 6.529 x | 7.163 x |
| rugged_pload (phase=225) |  (stretch) | dBm |  |  |  | 8.378 x | 9.684 x |
| rugged_pload (phase=270) |  (stretch) | dBm |  |  |  | 9.454 x | 12.19 x |
| rugged_pload (phase=315) |  (stretch) | dBm |  |  |  | 9.815 x | 12.34 x |
| rugged_pload (phase=45) |  (stretch) | dBm |  |  |  | 6.599 x | 6.98 x |
| rugged_pload (phase=90) |  (stretch) | dBm |  |  |  | 5.47 x | 5.898 x |
| rugged_pdc (phase=0) |  (stretch) | mW |  |  |  | 51.23 x | 55.19 x |
| rugged_pdc (phase=135) |  (stretch) | mW |  |  |  | 25.4 x | 27.72 x |
| rugged_pdc (phase=180) |  (stretch) | mW |  |  |  | 33.81 x | 34.47 x |
| rugged_pdc (phase=225) |  (stretch) | mW |  |  |  | 54.06 x | 56.57 x |
| rugged_pdc (phase=270) |  (stretch) | mW |  |  |  | 75.56 x | 100.3 x |
| rugged_pdc (phase=315) |  (stretch) | mW |  |  |  | 70.72 x | 93.62 x |
| rugged_pdc (phase=45) |  (stretch) | mW |  |  |  | 31.6 x | 34.67 x |
| rugged_pdc (phase=90) |  (stretch) | mW |  |  |  | 23.27 x | 27.23 x |
| model_code_error | <= 1 | dB | 0.7966 x |  |  |  |  |

The goal pout_spread_db (highest less lowest Pout) came to 3.14 dB against 4 dB. The four
planted faults were caught: the inverted cascode pull-down by carrier_tt, M1 drawn at
L 0.5 um by model_pout_1v7, the MODE swap by mode_step_10, and the MID coil's MIM shorted
by pdc. The same run also printed these figures, which no row judges:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns, PD release to within 1 dB of the final Pout (func) | 59.4 | 83.2 | 85.7 | 44.3 | 43.0 |
| pdc_mw at 2.44 GHz after wake-up (func) | 43.8 | 31.8 | 39.5 | 45.9 | 52.8 |
| drain_peak_v over both band edges and PD edges (stress) | | | | 3.91 | |

The spread of each power code over the corners, as the CI prints it
(doc/datasheet_table.py --modes, same run; the whole table is in the datasheet):

| Code | Lowest (dBm) | Highest (dBm) | Spread (dB) |
|---|---|---|---|
| 11 | 10.94 ss_hot | 13.66 ff_cold | 2.73 |
| 10 | 6.789 ss_cold | 10.34 ff_hot | 3.56 |
| 01 | 3.54 ss_cold | 7.939 ff_hot | 4.4 |
| 00 | -1.316 ss_cold | 1.009 ff_cold | 2.32 |

### Differential IP, signoff/pa_diff.toml

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| diff_carrier_tt | >= 13 | dBm | 15.96 x |  |  |  |  |
| diff_pout_1v7 (vdd=1.7) | >= 12 | dBm | 15.07 x | 13.36 x |  |  |  |
| diff_pae (vdd=1.7) | >= 25 | % | 39.26 x | 32.62 x |  |  |  |
| diff_pae_tt | >= 40 | % | 40.67 x |  |  |  |  |
| diff_pdc | <= 120 | mW | 91.99 x |  |  |  |  |
| diff_h2 | <= -40 | dBc | -42.63 x |  |  |  |  |
| diff_h2_mismatch | <= -30 | dBc | -41.72 x |  |  |  |  |
| diff_harmonics | <= -30 | dBc | -41.59 x |  |  |  |  |
| diff_harmonics_unbalanced | <= -30 | dBc | -33.28 x |  |  |  |  |
| diff_mid_dc_sheet |  (stretch) | mA | 0.5998 x |  |  |  |  |
| diff_g1_offset | >= -2 and <= 2 | mV | 0.048 x | -0.05051 x | 0.02183 x | 0.07593 x | 0.1089 x |
| diff_v_on_sheet |  (stretch) | V | 1.919 x | 1.981 x | 2.182 x | 1.411 x | 1.467 x |
| diff_stress_lv | <= 1.95 | V |  |  |  | 1.836 x |  |
| diff_stress_hv_ds | <= 10.5 | V |  |  |  | 3.377 x |  |
| diff_stress_hv_g | <= 5.5 | V |  |  |  | 2.794 x |  |
| diff_stab_dm_k | >= 1 |  | 10.77 x | 16.99 x | 12.94 x | 9.191 x | 5.274 x |
| diff_stab_dm_b1 | >= 0 |  | 0.1439 x | 0.1253 x | 0.1234 x | 0.1575 x | 0.1574 x |
| diff_stab_cm_k | >= 1 |  | 16.68 x | 12.99 x | 13.29 x | 26.36 x | 25.61 x |
| diff_stab_cm_b1 | >= 0 |  | 0.1435 x | 0.1247 x | 0.1228 x | 0.1568 x | 0.156 x |
| diff_ring | <= 0.1 |  | 0.02918 x | 0.07003 x | 0.05672 x | 0.01405 x | 0.009475 x |
| diff_mode_step_00 | >= -13.5 and <= -10.5 | dB | -13.26 x |  |  |  |  |
| diff_model_pout | <= 1 | dB | 0.6503 x |  |  |  |  |

The planted fault, half B's primary winding reversed, was caught by diff_carrier_tt.

### Drawn core, signoff/pa_core.toml

DRC (the KLayout deck and Magic), LVS, the extraction, the LEF and the own row
output_idle_ma passed, and the planted fault with the MID strap left out failed LVS. The
core is 1167 x 382 um (area figure 4.466e5 um2).

### Margins

The thinnest margins are pout_high at ss_cold and 1.9 V (13.80 dBm against 14 dBm, a
stretch row that the spread goal reads), diff_mode_step_00 (-13.26 dB against -13.5 dB),
diff_pae_tt (40.67 % against 40 %), pout_1v7 at ss_hot (0.66 dB), pae_tt (41.18 % against
40 %), the harmonics stretch row (-32.1 dBc against -30 dBc) and ring_ratio at ss_hot
(0.085 against 0.1, on MID after the kick on VC2). The crossings of the ranges, the runs with
IBIAS open and the open-MODE runs are recorded in doc/notes.rst; they ran on the
extractions of earlier cores and were not run again on this one.

The stage does not reach the ideal class-E drain peak of 3.56 VDD, and it switches hard: the
drain is at 2.53 V at tt (v_on_sheet) when the switch gate rises through the threshold of one
M1 finger, and at 1.92 V in the differential IP. Zero-voltage switching would need a load
that the specification's power window excludes (datasheet, Changes from the 0.13 um
original).

### What is not met

Nothing that a row of the specification or an own row of CI judges. signoff/pending is
empty. Outside CI, `make diff-corners` on the same circuits ended SIGNOFF FAIL on its
recorded rows at conditions that no sign-off row covers. H2 of the differential IP was
-30.6 to -37.5 dBc at ss_hot, ff_hot and ff_cold against the -40 dBc that diff_h2 asks at
tt. With the 0.2 nH RFGND bond H2 was -36.6 dBc. H2 stays within -40 dBc only up to about
4 degrees of drive phase error. The datasheet lists them (Differential version).

`signoff run --release` on each configuration, run on the working tree of commit be191f7
(the cells, layout and benches of 031620d), ended SIGNOFF PASS three times:
signoff/pa_core.toml (lock, lef, pex, lvs, drc, spec 2 of 2, faults 1 of 1),
signoff/pa.toml (lock, spec 34 of 34, goals, faults 4 of 4) and signoff/pa_diff.toml (lock,
spec 20 of 20, faults 1 of 1).
Not checked: signoff's drc notes that it runs no antenna rules, and runs density rules only
on a finished tile, which pa_core is not (the coils and most MIMs lie outside it).
The datasheet is doc/datasheet.rst.

    bash .ci/run
    signoff run signoff/pa.toml --release && signoff run signoff/pa_core.toml --release && signoff run signoff/pa_diff.toml --release
