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
                  Cp   │     VC4       │      VC2                Cm
            Rsh to VB3 │          Rg to switch bias              │
                       VSS                                       VSS
  pa_bias: supply RC filter, PD buffer and release delays, switched cascode dividers
           (VC2, VC4), replica switch bias, IBIAS mirror for M3, ordered pull-downs
  VDD also carries 2.4 ohm + 200 pF of damping for the bond-wire resonance
```

## Results

All figures below come from one `signoff run signoff/pa.toml` of the circuits of commit
6195083, on the schematic with estimated wire loads (the core is not drawn yet, so nothing is
extracted). They are the first figures of every row at every corner. The table was printed by
doc/results_table.py from that run's build/signoff/pa/spec/values.csv. Where a row has
mismatch samples, the worst of its eight samples is shown. The verdicts are signoff's own, and
the rows still open are listed in signoff/pending.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| carrier_tt | >= 10 | dBm | 12.74 |  |  |  |  |
| carrier | >= 10 | dBm | 12.74 | 10.85 | 12.45 | 12.58 | 13.93 |
| pout_1v7 (vdd=1.7) | >= 10 | dBm | 11.96 | 10.71 | 12.4 | 10.95 | 12.61 |
| pae (vdd=1.7) | >= 25 | % | 36.45 | 31.52 | 38.28 | 32.01 | 39.29 |
| pae (vdd=1.9) | >= 25 | % | 37.86 | 34.24 | 39.08 | 34.71 | 40.28 |
| pout_low (vdd=1.7) | >= 10 (stretch) | dBm | 11.96 | 10.71 | 12.4 | 10.95 | 12.61 |
| pout_low (vdd=1.9) | >= 10 (stretch) | dBm | 13.34 | 12.39 | 13.78 | 12.54 | 13.9 |
| pout_high (vdd=1.7) | <= 14 (stretch) | dBm | 11.99 | 10.9 | 12.45 | 11.05 | 12.63 |
| pout_high (vdd=1.9) | <= 14 (stretch) | dBm | 13.4 | 12.58 | 13.83 | 12.58 | 13.93 |
| harmonics | <= -30 (stretch) | dBc | -12.61 |  |  |  |  |
| pdc | <= 90 | mW | 48.04 |  |  |  |  |
| stress_lv | <= 1.95 | V |  |  |  | 1.913 |  |
| stress_hv_ds | <= 10.5 | V |  |  |  | 2.304 |  |
| stress_hv_g | <= 5.5 | V |  |  |  | 1.951 |  |
| stab_k | >= 1 |  | 3.733 | 6.326 | 3.661 | 3.284 | 1.482 |
| stab_b1 | >= 0 |  | 0.1259 | 0.1112 | 0.1117 | 0.1531 | 0.1548 |
| model_pout | <= 1 | dB | not measured |  |  |  |  |
| ring_ratio | <= 0.1 |  | 0.05059 | 0.09084 | 0.08006 | 0.03274 | 0.02806 |
| idle_ma | <= 8 | mA | 3.799 |  |  |  |  |
| pd_current | <= 10 | uA | 0.09849 | 0.04537 | 0.05349 | 0.04623 | 0.1537 |

The goal pout_spread_db (highest less lowest Pout) came to 3.22 dB against 4 dB in the same run.
The same run also printed these figures, which no row judges:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns, PD release to within 1 dB of the final Pout (func) | 46.3 | 81.1 | 66.4 | 34.4 | 29.5 |
| pdc_mw at 2.44 GHz after wake-up (func) | 47.5 | 34.9 | 43.1 | 49.1 | 58.5 |
| drain_peak_v over both band edges and PD edges (stress) | | | | 3.26 | |

The stage does not reach the ideal class-E drain peak of 3.56 VDD. The drain peaks at about
1.7 VDD, because the cascode's output capacitance near 0 V is several times the 406 fF that the
equations allow at 110 ohm, so the load was lowered to about 70 ohm (see doc/notes.rst).

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the func bench at tt and prints Pout, PDC and PAE |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, and closes with one count of passed and failed items |

The tools needed are ngspice 45, Python 3 with numpy and pytest, GNU make, patch, the SKY130
PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which runs the benches at every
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
| cells/ | one SPICE subcircuit per block: pa_switch, pa_driver, pa_bias, pa_core, coil, pa_top |
| benches/ | ngspice testbenches (func, pout, pdc, stress, stab, ring), the shared board fixture, and pameas.py, which measures what the benches write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |
