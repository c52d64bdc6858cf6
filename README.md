# pipcasc

pipcasc is a 2.4 GHz cascode class-E power amplifier for the IEEE 802.15.4 transmitter of a
low-power radio on SKY130. It takes the carrier from a 50 ohm source at 0 dBm available power
and delivers at least 10 dBm into 50 ohm from 2.405 to 2.48 GHz, from one supply of 1.7 to
1.9 V, at -40 to 105 C. A power-down pin turns it off.

The output stage is a Yoo-Huang cascode: a thin-oxide nfet_01v8 switch (M1) under a
thick-oxide nfet_g5v0d10v5 in common gate (M2), which takes the drain swing. A tuned cascode
driver (M3 under M4) switches it. Every coil is a lumped model with Q = 10 outside the core,
and every resistor and capacitor is the PDK's (res_high_po, cap_mim_m3_1).

```
  VDD ─┬─ Rd ─┬── Ld ──┐             ┌── Lf ──┐
       │     Cd        │             │        VDD, 80 pF at the foot
       │               │ DRV         │ D
 RFIN ─ Cin ─ Lin ─┬─┤M3   M4├─┴─ Cc ─┬─┤M1   M2├─┴─ Lx ─ C0 ─┬─ Lm ─ RFOUT (50 ohm)
                  Cp   │     VC4       │      VC2      │        Cm
            Rsh to VB3 │          Rg to switch bias    │        │
                       VSS             └── Cfb ─ Rfb ──┘        VSS
      ╰──────────────── pa_core (drawn): M1 to M4, Cc, Rsh, Rg and the bias ───────╯
  bias in pa_core: supply RC filter, logic supply, PD buffer and release delays, switched
           cascode dividers (VC2, VC4), replica switch bias, IBIAS mirror for M3
  outside pa_core: coils, Cin, Cp, Cd, C0, Cm, the 3 kohm drain-to-gate feedback, the
           supply decoupling and 2.4 ohm + 200 pF of damping for the bond-wire resonance
```

## Layout

pa_core is drawn by layout/pa_core.tcl from the PDK's device generators, 779 x 331 um, with
the switch pair at the right edge and the PD logic furthest from it (doc/layout.rst). The
picture was made by layout/plot_layout.py from the built layout (`make layout-picture`).

![pa_core as drawn](doc/pa_core_layout.png)

signoff/pa_core.toml passes DRC (the KLayout deck and Magic), LVS and the extraction, and its
planted fault (the MID strap left out) fails LVS. Every row of signoff/pa.toml is simulated
on signoff's extraction of this layout, with each device's fingers merged back into one
instance by layout/merge_fingers.py (the design notes compare it with the extraction finger
by finger). The coils and the passives outside the core are judged on the schematic.

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the func bench at tt and prints Pout, PDC and PAE |
| `make layout` | draws pa_core into build/layout with Magic |
| `make extracted` | extracts the drawn core with signoff and merges the fingers into build/merged |
| `make test` | builds and extracts the core, runs the measurement tests, then `signoff run` on each configuration in signoff/, prints signoff/pending and closes with one count of passed and failed items |
| `make crossings` | runs the benches at the crossings of the ranges and with IBIAS open (extra/crossings.toml, outside CI) and prints one table |
| `make layout-picture` | redraws doc/pa_core_layout.png from the built layout |

The tools needed are ngspice 45, Magic, Python 3 with numpy and pytest, GNU make, patch, the
SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every
corner and judges each figure against the specification. Only a run that ends in SIGNOFF PASS
is signed off. While rows stay open in signoff/pending, the run ends in SIGNOFF OPEN.

The IP has no clocked logic. PD drives transistor switches and inverters inside the core, so
no reset test in Icarus and no OpenROAD flow apply.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 dBm available from 50 ohm | carrier, 2.405 to 2.48 GHz |
| RFOUT | output | at least 10 dBm into 50 ohm | to the antenna or balun |
| VDD | supply | 1.7 to 1.9 V | both stages and the bias |
| VSS | ground | 0 V | substrate and return |
| PD | input | 1.8 V CMOS, high is power-down | turns both stages and the bias currents off |
| IBIAS | input | 50 uA into the pin | reference of the driver mirror |

The testbenches feed VDD through 1 nH and 0.1 ohm, return die VSS to the board through
0.2 nH and 0.05 ohm (the largest ground bond that the IP is simulated with), drive RFIN from
a sine behind 50 ohm (0.632 V open-circuit amplitude), force IBIAS from a current source
returned to the supply, and drive PD from 1.8 V behind 1 kohm with 200 ps edges.

## Files

| Folder | Contents |
|---|---|
| cells/ | SPICE subcircuits: pa_core (the drawn core, one flat schematic), coil (lumped Q = 10 model), pa_top |
| layout/ | the Magic script that draws pa_core, the finger merge for its extraction, and the layout picture script |
| benches/ | ngspice testbenches (func, pout, pdc, stress, stab, ring, and core for pa_core alone), the shared board fixture, and pameas.py, which measures what the benches write |
| signoff/ | the sign-off configurations (pa and pa_core), the locked limits and the pending list |
| extra/ | the crossings configuration, its plan, the open-IBIAS deck and the table script |
| tests/ | tests of the measurements and scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table, the design notes, the layout notes and the results table script |
