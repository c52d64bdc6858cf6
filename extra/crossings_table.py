#!/usr/bin/env python3
import argparse
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

# EXPECTED FIGURES
FIGURES = {
    "func": ("pout_dbm", "pdc_mw", "pae_pct", "wake_ns", "pd_ua"),
    "pout": ("pout_min_dbm", "pout_max_dbm", "pae_min_pct", "harmonic_max_dbc"),
    "stab": ("k_min", "b1_min"),
    "ring": ("ring_ratio", "idle_ma"),
    "stress": ("lv_max_v", "hv_ds_max_v", "hv_g_max_v", "drain_peak_v"),
    "ibias_open": ("pout_dbm", "pdc_mw", "lv_max_v", "hv_ds_max_v", "hv_g_max_v",
                   "drain_peak_v"),
}

# ROWS THAT JUDGE EACH FIGURE
# Every Pout figure goes to the three Pout rows, whose own at.vdd picks the supply, so that
# at 1.9 V only the stretch bounds judge it. A row's corners list is not applied here.
JUDGES = [
    ("func.pout_dbm", ("pout_1v7", "pout_low", "pout_high")),
    ("pout.pout_*_dbm", ("pout_1v7", "pout_low", "pout_high")),
    ("func.pae_pct", ("pae",)),
    ("pout.pae_*_pct", ("pae",)),
    ("func.pd_ua", ("pd_current",)),
    ("stab.k_min", ("stab_k",)),
    ("stab.b1_min", ("stab_b1",)),
    ("ring.ring_ratio", ("ring_ratio",)),
    ("stress.lv_max_v", ("stress_lv",)),
    ("stress.hv_ds_max_v", ("stress_hv_ds",)),
    ("stress.hv_g_max_v", ("stress_hv_g",)),
    ("ibias_open.lv_max_v", ("stress_lv",)),
    ("ibias_open.hv_ds_max_v", ("stress_hv_ds",)),
    ("ibias_open.hv_g_max_v", ("stress_hv_g",)),
]

# DERIVED FIGURES
# pdc_mw over the corner's vdd
SUPPLY_CURRENTS = {"func": "func.idd_ma", "ibias_open": "ibias_open.idd_ma"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ")


class TableError(Exception):
    pass


# INPUTS
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_corners(config):
    settings = read_toml(config)
    corners = {}
    for entry in settings.get("corner", []):
        name, vdd = entry.get("name"), entry.get("vdd")
        if not isinstance(name, str) or not isinstance(vdd, (int, float)):
            raise TableError(f"{config}: a corner needs a name and a numeric vdd: {entry}")
        if name in corners:
            raise TableError(f"{config}: corner {name} is defined twice")
        corners[name] = float(vdd)
    benches = {entry.get("name") for entry in settings.get("bench", [])}
    if not corners:
        raise TableError(f"{config} defines no corner")
    return corners, benches


def read_plan(path, corners, benches):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None

    plan = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        corner, names = fields[0], fields[1:]
        if corner not in corners:
            raise TableError(f"{path} line {number}: corner {corner} is not in the configuration")
        if corner in plan:
            raise TableError(f"{path} line {number}: corner {corner} is planned twice")
        if not names or len(set(names)) != len(names):
            raise TableError(f"{path} line {number}: give each bench of {corner} once")
        if unknown := [name for name in names if name not in benches]:
            raise TableError(f"{path} line {number}: no bench {', '.join(unknown)} "
                             f"in the configuration")
        plan[corner] = names
    if unplanned := [corner for corner in corners if corner not in plan]:
        raise TableError(f"{path} plans no run at {', '.join(unplanned)}")
    return plan


def read_rows(path):
    rows, seen, pending = {}, set(), [Path(path)]
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        settings = read_toml(current)
        if "include" in settings:
            pending.append(Path(settings["include"]))
        for row in settings.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_run(printout, bench, corner):
    try:
        lines = printout.read_text().splitlines()
    except OSError:
        raise TableError(f"{bench} at {corner}: no printout {printout}") from None

    prefix = f"{bench} {corner}: "
    summaries = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    netlists = [match[1] for line in lines if (match := NETLISTS.match(line))]
    if len(summaries) != 1:
        raise TableError(f"{bench} at {corner}: {printout} holds {len(summaries)} result lines, "
                         f"expected one starting '{prefix.strip()}'")
    if len(netlists) != 1:
        raise TableError(f"{bench} at {corner}: {printout} does not say which netlists were simulated")

    figures = {}
    for word in summaries[0].split(", "):
        match = FIGURE.match(word)
        if not match:
            raise TableError(f"{bench} at {corner}: '{word}' in {printout} is not a figure "
                             f"(name=number)")
        value = float(match[2])
        if not math.isfinite(value):
            raise TableError(f"{bench} at {corner}: {match[1]} is {match[2]} in {printout}")
        figures[match[1]] = match[2]
    return figures, netlists[0]


def collect(plan, folder):
    runs, problems, netlists = {}, [], set()
    for corner, benches in plan.items():
        for bench in benches:
            try:
                figures, described = read_run(Path(folder) / corner / f"{bench}.txt", bench, corner)
            except TableError as error:
                problems.append(str(error))
                continue
            runs[corner, bench] = figures
            netlists.add(described)

    for bench in {bench for benches in plan.values() for bench in benches}:
        done = [(corner, figures) for (corner, name), figures in runs.items() if name == bench]
        expected = set(FIGURES.get(bench, ()))
        for _, figures in done:
            expected |= set(figures)
        for corner, figures in done:
            for name in sorted(expected - set(figures)):
                problems.append(f"{bench} at {corner}: no figure {name}")

    if problems:
        raise TableError("\n".join(problems))
    if len(netlists) != 1:
        raise TableError(f"the runs simulated different netlists: {'; '.join(sorted(netlists))}")
    return runs, netlists.pop()


# JUDGING
def judges(figure, rows):
    names = [name for pattern, names in JUDGES if fnmatch.fnmatchcase(figure, pattern)
             for name in names]
    if missing := [name for name in names if name not in rows]:
        raise TableError(f"figure {figure} is judged by row {', '.join(missing)}, "
                         f"which the rows file lacks")
    return [rows[name] for name in names]


def supplies(row):
    at = row.get("at", {})
    if set(at) - {"vdd"}:
        raise TableError(f"row {row['name']} is swept over {', '.join(sorted(at))}, "
                         f"and only vdd is understood")
    vdd = at.get("vdd")
    if vdd is None:
        return None
    return [float(value) for value in (vdd if isinstance(vdd, list) else [vdd])]


def applies(row, vdd):
    levels = supplies(row)
    return levels is None or any(abs(level - vdd) < 1e-6 for level in levels)


def mark(value, rows, vdd):
    present = [row for row in rows if applies(row, vdd)]
    if not present:
        return "no limit"
    missed = [row for row in present
              if ("min" in row and not value >= row["min"])
              or ("max" in row and not value <= row["max"])]
    if any(not row.get("stretch", False) for row in missed):
        return "missed"
    if missed:
        return "missed (stretch)"
    return "met"


def limit_text(rows):
    parts = []
    for row in rows:
        bounds = []
        if "min" in row:
            bounds.append(f">= {row['min']:g}")
        if "max" in row:
            bounds.append(f"<= {row['max']:g}")
        text = " and ".join(bounds)
        if (levels := supplies(row)) is not None:
            text += " at " + ", ".join(f"{level:g}" for level in levels) + " V"
        if row.get("stretch", False):
            text += " (stretch)"
        parts.append(text)
    return "; ".join(parts) or "none"


# TABLE
def figure_order(plan, runs):
    order = []
    for bench in FIGURES:
        if any(bench in benches for benches in plan.values()):
            known = list(FIGURES[bench])
            extra = sorted({name for (_, name_bench), figures in runs.items()
                            if name_bench == bench for name in figures} - set(known))
            order += [f"{bench}.{name}" for name in known + extra]
            if bench in SUPPLY_CURRENTS:
                order.append(SUPPLY_CURRENTS[bench])
    for bench in sorted({bench for benches in plan.values() for bench in benches} - set(FIGURES)):
        names = sorted({name for (_, name_bench), figures in runs.items()
                        if name_bench == bench for name in figures})
        order += [f"{bench}.{name}" for name in names]
    return order


def cell(figure, corner, vdd, runs, rows):
    bench, name = figure.split(".", 1)
    if (corner, bench) not in runs:
        return "n/a"
    figures = runs[corner, bench]
    if figure in SUPPLY_CURRENTS.values():
        text = f"{float(figures['pdc_mw']) / vdd:.5g}"
    else:
        text = figures[name]
    return f"{text} {mark(float(text), rows, vdd)}"


def table(config, plan_path, rows_path, folder):
    corners, benches = read_corners(config)
    plan = read_plan(plan_path, corners, benches)
    rows = read_rows(rows_path)
    runs, netlists = collect(plan, folder)

    names = list(plan)
    lines = [f"Crossings and open IBIAS: {sum(map(len, plan.values()))} runs of signoff sim "
             f"(not a sign-off), figures from the {netlists[0].lower() + netlists[1:]}",
             "",
             "| Figure | Limit | " + " | ".join(f"{name} ({corners[name]:g} V)" for name in names)
             + " |",
             "|---|---|" + "---|" * len(names)]
    for figure in figure_order(plan, runs):
        judging = judges(figure, rows)
        label = f"{figure} (pdc_mw / vdd)" if figure in SUPPLY_CURRENTS.values() else figure
        cells = [cell(figure, name, corners[name], runs, rows=judging) for name in names]
        lines.append(f"| {label} | {limit_text(judging)} | " + " | ".join(cells) + " |")
    lines += ["", "n/a: the bench is not planned at that corner"]
    return "\n".join(lines)


# COMMAND LINE
def parse_args(argv):
    parser = argparse.ArgumentParser(prog="crossings_table.py",
                                     description="List or tabulate the crossing runs.")
    parser.add_argument("--config", required=True, help="signoff configuration with the corners")
    parser.add_argument("--plan", required=True, help="corner and its benches, a line each")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs", help="print BENCH CORNER, a line for each planned run")
    tabulate = commands.add_parser("table", help="print the figures of every run")
    tabulate.add_argument("--rows", required=True, help="configuration whose [[spec]] rows judge")
    tabulate.add_argument("--runs", required=True, help="folder of CORNER/BENCH.txt, the printout of each run")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "runs":
            corners, benches = read_corners(args.config)
            plan = read_plan(args.plan, corners, benches)
            text = "\n".join(f"{bench} {corner}" for corner, names in plan.items()
                             for bench in names)
        else:
            text = table(args.config, args.plan, args.rows, args.runs)
    except TableError as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
