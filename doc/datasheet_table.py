#!/usr/bin/env python3
"""Print the datasheet's electrical table (minimum, typical, maximum) from a signoff values.csv."""
import sys

from results_table import CORNERS, read_values

SOURCES = {"configured": "extracted core", "extracted": "extracted core", "schematic": "schematic"}

# row, qualifier in 'where', label, unit, source override
ITEMS = (
    ("pout_1v7", "vdd=1.7", "Pout, VDD 1.7 V, 2.405 to 2.48 GHz", "dBm", None),
    ("pout_low", "vdd=1.9", "Pout, VDD 1.9 V, lowest over the band", "dBm", None),
    ("pout_high", "vdd=1.9", "Pout, VDD 1.9 V, highest over the band", "dBm", None),
    ("pae", "vdd=1.7", "PAE, VDD 1.7 V", "%", None),
    ("pae", "vdd=1.9", "PAE, VDD 1.9 V", "%", None),
    ("carrier", "", "Pout at 2.44 GHz after PD release, corner supply", "dBm", None),
    ("harmonics", "", "Second and third harmonics", "dBc", None),
    ("pdc", "", "DC power, 1.8 V, 2.44 GHz (8 samples)", "mW", None),
    ("idle_ma", "", "Supply current without drive (8 samples)", "mA", None),
    ("pd_current", "", "Supply current in power-down", "uA", None),
    ("stab_k", "", "Rollett K, 1 to 10 GHz, quiescent", "", None),
    ("stab_b1", "", "B1, 1 to 10 GHz, quiescent", "", None),
    ("stab_k_mismatch", "", "Rollett K at ff_cold (8 samples)", "", None),
    ("stress_lv", "", "Largest voltage on a 1.8 V device, ff_hot", "V", None),
    ("stress_hv_ds", "", "Largest drain to source on a 5 V device, ff_hot", "V", None),
    ("stress_hv_g", "", "Largest gate voltage on a 5 V device, ff_hot", "V", None),
    ("ring_ratio", "", "Ringing left 20 ns after a kick", "", None),
    ("model_pout_1v7", "", "Model Pout, VDD 1.7 V, over the band", "dBm", "model"),
    ("model_pae", "", "Model PAE", "%", "model"),
    ("model_pout", "", "Model Pout against the extracted netlist, tt", "dB", "model"),
)


def main(values_path, run_name):
    values = read_values(values_path, SOURCES)
    print(f"Printed by doc/datasheet_table.py from build/signoff/pa/spec/values.csv of {run_name}.")
    print()
    widths = (52, 9, 9, 9, 5, 20)
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    header = ("Parameter", "Min", "Typ", "Max", "Unit", "Source")
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row, extra, label, unit, source in ITEMS:
        by_corner = values.get((row, extra))
        if not by_corner:
            raise SystemExit(f"{values_path} has no figure for {row} {extra}".rstrip())
        figures = [figure for corner in CORNERS for figure in by_corner.get(corner, [])]
        numbers = [figure[0] for figure in figures]
        typical = by_corner.get("tt")
        cells = [f"{min(numbers):.4g}",
                 f"{sum(f[0] for f in typical) / len(typical):.4g}" if typical else "",
                 f"{max(numbers):.4g}"]
        kinds = sorted({figure[1] for figure in figures})
        text = source or " and ".join(kinds)
        line = (label, *cells, unit, text)
        print("  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_table.py build/signoff/pa/spec/values.csv 'RUN NAME'")
    main(sys.argv[1], sys.argv[2])
