# pipcasc

pipcasc is a 2.4 GHz cascode class-E power amplifier for the IEEE 802.15.4 transmitter of a
low-power radio on SKY130. It takes the carrier from a 50 ohm source at 0 dBm available power
and delivers at least 10 dBm into 50 ohm from 2.405 to 2.48 GHz, from one supply of 1.7 to
1.9 V, at -40 to 105 C. A power-down pin turns it off, and a static two-bit code sets four
output levels, full power and about 3, 6 and 12 dB below it.

The output stage is a Yoo-Huang cascode: a thin-oxide nfet_01v8 switch (M1) under a
thick-oxide nfet_g5v0d10v5 in common gate (M2), which takes the drain swing. A tuned cascode
driver (M3 under M4) switches it. Every coil is a lumped model with Q = 10 outside the core,
and every resistor and capacitor is the PDK's (res_high_po, cap_mim_m3_1).

```
  VDD ─┬─ Rd ─┬── Ld ──┐             ┌── Lf ──┐
       │     Cd        │             │        VDD, 80 pF at the foot
       │               │ DRV         │ D
 RFIN ─ Cin ─ Lin ─┬─┤M3   M4├─┴─ Cc ─┬─┤M1   M2├─┴─ Lx ─ C0 ─┬─ Lm ─┬─ RFOUT (50 ohm)
                  Cp   │     VC4       │      VC2      │        Cm  ║Ct  Ctrap
            Rsh to VB3 │          Rg to switch bias    │        │        Ltrap
                       VSS             └── Cfb ─ Rfb ──┘        VSS      VSS
      ╰──────────────── pa_core (drawn): M1 to M4, Cc, Rsh, Rg and the bias ───────╯
  bias in pa_core: supply RC filter, logic supply, PD buffer and release delays, switched
           cascode dividers (VC2, VC4), replica switch bias, IBIAS mirror for M3
  modes in pa_core:
     MODE1, MODE0 ─ 200 k pull-downs ─ RC ─ inverters ─ decoder (with PD) ─┬─ top_n: VC2 divider at code 11
                                                                           ├─ code switches
     IBIAS mirror fingers ─ code switches ─ thick PMOS mirror (x6.25) ─ M2 replica ─ VC2 at codes 10, 01, 00
     IBIAS diode x3 at codes 10, 01, 00 (VB3 lower); second gate shunt Rsh2 + 3.2 pF at code 00
  pa_outnet: Lf, Lx, C0, the L-match Cm and Lm with the 3 f0 tank Ct, the 2 f0 trap Ctrap
           and Ltrap, and the 3 kohm drain-to-gate feedback
  rest of pa_top: Lin, Ld, Cin, Cp, Cd, the supply decoupling and 2.4 ohm + 200 pF of
           damping for the bond-wire resonance
```

## Layout

pa_core is drawn by layout/pa_core.tcl from the PDK's device generators, 1146 x 378 um, with
the switch pair at the right edge and the PD logic furthest from it (doc/layout.rst). The
picture was made by layout/plot_layout.py from the built layout (`make layout-picture`).

![pa_core as drawn](doc/pa_core_layout.png)

signoff/pa_core.toml passes DRC (the KLayout deck and Magic), LVS and the extraction, and its
planted fault (the MID strap left out) fails LVS. Every row of signoff/pa.toml is simulated
on signoff's extraction of this layout, with each device's identical fingers merged back
into one instance by layout/merge_fingers.py. The merged instance keeps one finger's w and l
and takes m = mult = N for its N fingers, with the drain and source junctions per finger, so
that every finger keeps its own body resistance and the mismatch is that of the whole device.
`make merge-check` compares M1 and M2 merged and finger by finger in ngspice, and the design
notes compare the whole stage. The coils and the passives outside the core are judged on the
schematic.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the func bench at tt and prints Pout, PDC and PAE |
| `make layout` | draws pa_core into build/layout with Magic |
| `make extracted` | extracts the drawn core with signoff and merges the fingers into build/merged |
| `make merge-check` | compares M1 and M2 merged with their extracted fingers at tt (drain current on, drain admittance at 2.44 GHz off and on), each within 1 % |
| `make test` | builds and extracts the core, runs the merge check and the measurement tests, then `signoff run` on each configuration in signoff/, prints the spread of each power code over the corners and signoff/pending, and closes with one count of passed and failed items |
| `make crossings` | runs the benches at the crossings of the ranges, with IBIAS open and with both MODE pins open (extra/crossings.toml, outside CI) and prints one table |
| `make layout-picture` | redraws doc/pa_core_layout.png from the built layout |
| `make datasheet-runs` | runs the datasheet benches at tt on the extracted core (extra/datasheet.toml), prints their figures and the area estimate, and redraws doc/datasheet_waveforms.png |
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
D and MID, and every passive at the drain (pa_outnet) through its measured response at each
harmonic, driven by the switch-gate waveform of the driver. DC power is the output stage's
current from that solution plus the driver and bias currents.

The sign-off bench model (model/model_bench.py, a command bench of signoff/pa.toml) makes the
parameters at each corner from block runs through signoff's header and netlist, so that pa_core
is its extraction: DC sweeps of M1 and M2 with MID forced, an AC run of the core's capacitance,
an AC run of pa_outnet alone, an AC run of the carrier to the switch gate, and a transient of
the driver into the switch gate from power-down. It writes pa_model.params into the run
folder, runs the model in Icarus at 2.405, 2.44 and 2.48 GHz at the corner's supply and at
1.7 V, and at tt also runs pa_top on transistors at the three frequencies and prints the
largest difference (pout_error_db). Each low code has its own M2 table (VC2 from the
replica), gate waveform and driver current, from the same M2 sweep and driver transient run
with that code, and the model's Pout at each code at 2.44 GHz is compared with the Pout of
that transient (code_error_db). The low codes are run at tt, where model_code_error judges
them; `make datasheet-runs` runs them at the other corners for the datasheet (bench
model_codes of extra/datasheet.toml). The block decks run as jobs side by side, each in its
own folder with one ngspice thread. The model's own Pout at 1.7 V and PAE are judged at every
corner by own rows, and the planted fault with M1 drawn at L 0.5 um fails the first of them.
tests/pa_model_tb.sv checks the model against a parameter set with a hand-calculated answer.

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

## Files

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits: pa_core (the drawn core, one flat schematic), pa_outnet (feed, series network, match, harmonic filter and drain feedback), coil (lumped Q = 10 model), pa_top |
| model/ | the behavioural model, its runner, the model bench and its block decks |
| layout/ | the Magic script that draws pa_core, the finger merge for its extraction and its ngspice check, and the layout picture script |
| benches/ | ngspice testbenches (func, pout, pdc, stress, rugged, level, stab, ring, and core for pa_core alone), the shared board fixture, and pameas.py, which measures what the benches write |
| signoff/ | the sign-off configurations (pa and pa_core), the locked limits and the pending list |
| extra/ | the crossings configuration, its plan, the open-IBIAS deck and the table script, and the datasheet configuration with its decks, measurement and area scripts |
| tests/ | tests of the measurements and scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes, the layout notes, the results table script and the datasheet plot script |

## Results and sign-off

All figures below come from one `make test` of commit 6401b89 on a clean clone (CI, 11 min
51 s of wall time on 8 cores). Rows named model_ are figures of the behavioural model, whose parameters come from block runs
on the extracted core, so their x names that netlist and not a transistor run. Every measured row was simulated on the extracted core (x):
signoff's extraction of the drawn pa_core with each device's fingers merged back, which the
run's values.csv lists as the configured netlist, with the coils and the passives of pa_top
from the schematic. The table was printed by doc/results_table.py from that run's
build/signoff/pa/spec/values.csv. Where a row has mismatch samples, the worst of its eight
samples is shown. The verdicts are signoff's own. The release runs below, on the circuit
and layout of that commit, printed the same values.csv to the last digit.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| carrier_tt | >= 10 | dBm | 12.59 x |  |  |  |  |
| carrier | >= 10 | dBm | 12.59 x | 10.67 x | 12.23 x | 12.52 x | 13.73 x |
| pout_1v7 (vdd=1.7) | >= 10 | dBm | 11.78 x | 10.52 x | 12.16 x | 10.94 x | 12.46 x |
| pae (vdd=1.7) | >= 25 | % | 34.7 x | 30.21 x | 35.66 x | 31.78 x | 37.35 x |
| pae (vdd=1.9) | >= 25 | % | 35.05 x | 32.27 x | 35.31 x | 33.27 x | 37.15 x |
| pout_low (vdd=1.7) | >= 10 (stretch) | dBm | 11.78 x | 10.52 x | 12.16 x | 10.94 x | 12.46 x |
| pout_low (vdd=1.9) | >= 10 (stretch) | dBm | 13.15 x | 12.23 x | 13.5 x | 12.45 x | 13.7 x |
| pout_high (vdd=1.7) | <= 14 (stretch) | dBm | 11.88 x | 10.75 x | 12.27 x | 11 x | 12.49 x |
| pout_high (vdd=1.9) | <= 14 (stretch) | dBm | 13.27 x | 12.44 x | 13.61 x | 12.54 x | 13.74 x |
| harmonics | <= -30 (stretch) | dBc | -40.62 x |  |  |  |  |
| pdc | <= 90 | mW | 48.49 x |  |  |  |  |
| stress_lv | <= 1.95 | V |  |  |  | 1.807 x |  |
| stress_hv_ds | <= 10.5 | V |  |  |  | 2.443 x |  |
| stress_hv_g | <= 5.5 | V |  |  |  | 1.938 x |  |
| stab_k | >= 1 |  | 3.779 x | 4.843 x | 3.98 x | 3.91 x | 2.352 x |
| stab_b1 | >= 0 |  | 0.0767 x | 0.07458 x | 0.07421 x | 0.07955 x | 0.07949 x |
| model_pout | <= 1 | dB | 0.4452 x |  |  |  |  |
| ring_ratio | <= 0.1 |  | 0.05862 x | 0.09308 x | 0.07995 x | 0.03532 x | 0.02588 x |
| idle_ma | <= 8 | mA | 3.093 x |  |  |  |  |
| stab_k_mismatch | >= 1 |  |  |  |  |  | 1.99 x |
| pd_current | <= 10 | uA | 5.822 x | 4.877 x | 5.157 x | 6.86 x | 7.112 x |
| model_pout_1v7 | >= 10 | dBm | 12.36 x | 11.24 x | 12.54 x | 11.87 x | 12.9 x |
| model_pae | >= 25 | % | 40.45 x | 36 x | 41.03 x | 38.47 x | 42.79 x |

The goal pout_spread_db (highest less lowest Pout) came to 3.23 dB against 4 dB in the same
run. The same run also printed these figures, which no row judges:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns, PD release to within 1 dB of the final Pout (func) | 59.8 | 83.6 | 85.2 | 44.7 | 43.0 |
| pdc_mw at 2.44 GHz after wake-up (func) | 48.1 | 34.6 | 43.4 | 49.8 | 59.4 |
| drain_peak_v over both band edges and PD edges (stress) | | | | 3.47 | |

The thinnest margins are pout_1v7 at ss_hot (0.52 dB), the own row ring_ratio at ss_hot
(0.093 against 0.1) and stress_lv at ff_hot (0.14 V). The merged netlist reads Pout 0.3 to
0.55 dB lower and K about 0.3 higher than the extraction finger by finger (see
doc/notes.rst). The crossings of the ranges and the runs with IBIAS open, also on the
extracted core, are recorded in doc/notes.rst. At slow transistors with low passives
pout_1v7 comes to 10.31 dBm with the harmonic filter (10.29 dBm before it).

The stage does not reach the ideal class-E drain peak of 3.56 VDD. The drain peaks at 3.33 V at
tt and 1.8 V, 1.85 VDD (datasheet, budget bench at tt, extracted core), because the cascode's
output capacitance near 0 V is several times the 406 fF that the equations allow at 110 ohm, so
the load was lowered to about 70 ohm (see doc/notes.rst).

Every row and fault of the specification is built and met, and signoff/pending is empty.
`signoff run signoff/pa.toml --release` and `signoff run signoff/pa_core.toml --release`,
run on the tree of commit 21be5e1, both ended SIGNOFF PASS: pa with lock, spec (17 of 17),
goals and faults (2 of 2), pa_core with lock, pex, lvs, drc, spec and faults (1 of 1). Not
checked: signoff's drc notes that it runs no antenna rules, and runs density rules only on
a finished tile, which pa_core is not (the coils and most MIMs lie outside it). The
clean-clone CI of commit 0ab1097 (14 min 25 s) ended SIGNOFF PASS on both configurations,
with 152 items passed and none failed, and printed the same table. The datasheet is
doc/datasheet.rst.

    bash .ci/run
    signoff run signoff/pa.toml --release && signoff run signoff/pa_core.toml --release
