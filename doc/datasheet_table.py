#!/usr/bin/env python3
"""Print the datasheet's electrical table (minimum, typical, maximum), its ruggedness table or
its power-mode table from a signoff values.csv."""
import argparse
import math

from results_table import CORNERS, read_values, rows_of

SOURCES = {"configured": "extracted core", "extracted": "extracted core", "schematic": "schematic"}

# row, qualifier in 'where', label, unit, source override
ITEMS = (
    ("pout_1v7", "vdd=1.7", "Pout, VDD 1.7 V, 2.405 to 2.48 GHz", "dBm", None),
    ("pout_low", "vdd=1.9", "Pout, VDD 1.9 V, lowest over the band", "dBm", None),
    ("pout_high", "vdd=1.9", "Pout, VDD 1.9 V, highest over the band", "dBm", None),
    ("pae", "vdd=1.7", "PAE, VDD 1.7 V", "%", None),
    ("pae", "vdd=1.9", "PAE, VDD 1.9 V", "%", None),
    ("carrier", "", "Pout at 2.44 GHz after PD release, corner supply", "dBm", None),
    ("harmonics", "", "Second and third harmonics, tt, 2.405 to 2.48 GHz", "dBc", None),
    ("pdc", "", "DC power, tt, 1.8 V, 2.44 GHz (8 samples)", "mW", None),
    ("idle_ma", "", "Supply current without drive, tt (8 samples)", "mA", None),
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

# RUGGEDNESS
RUGGED_CONFIG = "signoff/pa.toml"
RUGGED_POWER = (("rugged_pload", "Load power (dBm)"), ("rugged_pdc", "DC power (mW)"))
RUGGED_STRESS = (("rugged_lv", "1.8 V device"), ("rugged_hv_ds", "5 V drain-source"),
                 ("rugged_hv_g", "5 V gate"))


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


def phase_of(qualifier, values_path):
    name, _, text = qualifier.partition("=")
    try:
        degrees = float(text)
    except ValueError:
        degrees = math.nan
    if name != "phase" or not math.isfinite(degrees):
        raise SystemExit(f"{values_path}: '{qualifier}' is not a phase")
    return degrees


def rugged_figures(values, values_path, row):
    """{(corner, phase): (value, source)} of one row, which must hold exactly the corners and
    phases that signoff/pa.toml gives it."""
    spec = next((item for item in rows_of(RUGGED_CONFIG) if item["name"] == row), None)
    if spec is None:
        raise SystemExit(f"{RUGGED_CONFIG} has no row {row}")
    corners = tuple(spec["corners"])
    phases = tuple(float(phase) for phase in spec["at"]["phase"])

    found = {}
    for (name, qualifier), by_corner in values.items():
        if name != row:
            continue
        phase = phase_of(qualifier, values_path)
        if phase not in phases:
            raise SystemExit(f"{values_path}: {row} at phase {phase:g}, which {RUGGED_CONFIG} "
                             f"does not list")
        for corner, figures in by_corner.items():
            if corner not in corners:
                raise SystemExit(f"{values_path}: {row} at {corner}, which {RUGGED_CONFIG} "
                                 f"does not list")
            if len(figures) != 1:
                raise SystemExit(f"{values_path}: {row} has {len(figures)} figures at {corner} "
                                 f"phase {phase:g}")
            found[(corner, phase)] = figures[0]

    for corner in corners:
        for phase in phases:
            if (corner, phase) not in found:
                raise SystemExit(f"{values_path} has no figure for {row} at {corner} "
                                 f"phase {phase:g}")
    return corners, phases, found


def rugged(values_path, run_name):
    values = read_values(values_path, SOURCES)
    rows = {row: rugged_figures(values, values_path, row)
            for row, _ in RUGGED_POWER + RUGGED_STRESS}
    corners, phases, _ = rows[RUGGED_POWER[0][0]]
    for row, (row_corners, row_phases, _) in rows.items():
        if (row_corners, row_phases) != (corners, phases):
            raise SystemExit(f"{RUGGED_CONFIG}: {row} has other corners or phases than "
                             f"{RUGGED_POWER[0][0]}")
    kinds = sorted({figure[1] for _, _, found in rows.values() for figure in found.values()})

    print(f"Printed by doc/datasheet_table.py --rugged from {values_path} of {run_name}. "
          f"Every figure is from the {' and '.join(kinds)}.")
    print()

    # Power columns are per corner, stress columns the worse corner. The first header row
    # spans the corners of each power figure.
    phase_width = 5
    corner_width = max(8, *(len(corner) for corner in corners))
    stress_widths = [max(8, len(label)) for _, label in RUGGED_STRESS]
    span = len(corners) * corner_width + 2 * (len(corners) - 1)
    stress_span = sum(stress_widths) + 2 * (len(stress_widths) - 1)
    widths = [phase_width] + [corner_width] * (len(corners) * len(RUGGED_POWER)) + stress_widths

    def line(cells, cell_widths):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, cell_widths)).rstrip()

    top = [phase_width] + [span] * len(RUGGED_POWER) + [stress_span]
    print(line(["=" * width for width in widths], widths))
    print(line(["Phase"] + [label for _, label in RUGGED_POWER]
               + ["Largest voltage, worse corner (V)"], top))
    print(line(["-" * width for width in top], top))
    print(line(["deg"] + list(corners) * len(RUGGED_POWER) + [label for _, label in RUGGED_STRESS],
               widths))
    print(line(["=" * width for width in widths], widths))
    for phase in phases:
        cells = [f"{phase:g}"]
        for row, _ in RUGGED_POWER:
            cells += [f"{rows[row][2][(corner, phase)][0]:.4g}" for corner in corners]
        for row, _ in RUGGED_STRESS:
            cells.append(f"{max(rows[row][2][(corner, phase)][0] for corner in corners):.4g}")
        print(line(cells, widths))
    print(line(["=" * width for width in widths], widths))


# POWER MODES
MODE_CODES = ("11", "10", "01", "00")
# quantity: its label, unit, and the row that holds it at each code (Pout at code 00 is a
# judged row, the rest are datasheet rows)
MODE_QUANTITIES = (
    ("pout", "Pout", "dBm", {"11": "mode_pout_11_sheet", "10": "mode_pout_10_sheet",
                             "01": "mode_pout_01_sheet", "00": "mode_pout_00"}),
    ("pdc", "PDC", "mW", {code: f"mode_pdc_{code}_sheet" for code in MODE_CODES}),
    ("pae", "PAE", "%", {code: f"mode_pae_{code}_sheet" for code in MODE_CODES}),
)
# The model at each code; signoff/pa.toml runs the low codes at tt only.
MODEL_QUANTITIES = (
    ("model_pout", {code: f"model_pout_code_{code}_sheet" for code in MODE_CODES}),
    ("model_pdc", {code: f"model_pdc_code_{code}_sheet" for code in MODE_CODES}),
)
MODEL_CORNER = "tt"


def mode_figures(values, values_path):
    """{(quantity, code, corner): (value, source)}, one figure for every quantity, code and
    corner, or the run stops."""
    found = {}
    wanted = [(quantity, rows, CORNERS) for quantity, _, _, rows in MODE_QUANTITIES]
    wanted += [(quantity, rows, (MODEL_CORNER,)) for quantity, rows in MODEL_QUANTITIES]
    for quantity, rows, corners in wanted:
        for code in MODE_CODES:
            by_corner = values.get((rows[code], ""))
            for corner in corners:
                figures = (by_corner or {}).get(corner)
                if not figures:
                    raise SystemExit(f"{values_path} has no figure for {rows[code]} at {corner}")
                if len(figures) != 1:
                    raise SystemExit(f"{values_path}: {rows[code]} has {len(figures)} figures "
                                     f"at {corner}")
                found[(quantity, code, corner)] = figures[0]
    return found


def mode_spread(found):
    """{code: (lowest Pout, its corner, highest Pout, its corner)} over the corners."""
    spread = {}
    for code in MODE_CODES:
        pout = [(found[("pout", code, corner)][0], corner) for corner in CORNERS]
        low, high = min(pout), max(pout)
        spread[code] = (low[0], low[1], high[0], high[1])
    return spread


def modes(values_path, run_name):
    found = mode_figures(read_values(values_path, SOURCES), values_path)
    kinds = sorted({found[(quantity, code, corner)][1] for quantity in ("pout", "pdc", "pae")
                    for code in MODE_CODES for corner in CORNERS})
    print(f"Printed by doc/datasheet_table.py --modes from {values_path} of {run_name}. "
          f"Every figure is from the {' and '.join(kinds)}, at 2.44 GHz and the corner's supply.")
    print()
    widths = [4, 8] + [max(10, len(f"{label} ({unit})")) for _, label, unit, _ in MODE_QUANTITIES]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    print(rule)
    print(line(["Code", "Corner"] + [f"{label} ({unit})" for _, label, unit, _ in MODE_QUANTITIES]))
    print(rule)
    for code in MODE_CODES:
        for corner in CORNERS:
            print(line([code, corner] + [f"{found[(quantity, code, corner)][0]:.4g}"
                                         for quantity, _, _, _ in MODE_QUANTITIES]))
    print(rule)
    print()
    print("Spread of Pout over the corners")
    print()
    spread_widths = (4, 16, 16, 10)
    spread_rule = "  ".join("=" * width for width in spread_widths)
    print(spread_rule)
    print("  ".join(text.ljust(width) for text, width in
                    zip(("Code", "Lowest (dBm)", "Highest (dBm)", "Spread (dB)"),
                        spread_widths)).rstrip())
    print(spread_rule)
    for code, (low, low_corner, high, high_corner) in mode_spread(found).items():
        cells = (code, f"{low:.4g} {low_corner}", f"{high:.4g} {high_corner}", f"{high - low:.3g}")
        print("  ".join(cell.ljust(width) for cell, width in zip(cells, spread_widths)).rstrip())
    print(spread_rule)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="datasheet_table.py",
                                     description="Print a datasheet table from a values.csv.")
    parser.add_argument("values", help="build/signoff/pa/spec/values.csv")
    parser.add_argument("run", help="the run that made it, named in the caption")
    tables = parser.add_mutually_exclusive_group()
    tables.add_argument("--rugged", action="store_true",
                        help="the ruggedness table in place of the electrical one")
    tables.add_argument("--modes", action="store_true",
                        help="the power-mode table and the spread of each code over the corners")
    args = parser.parse_args()
    table = rugged if args.rugged else modes if args.modes else main
    table(args.values, args.run)
