#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from merge_fingers import NetlistError, number, read_statements

TOLERANCE = 0.01
FREQUENCY = 2.44e9
HSA_BANNER = "Compatibility modes selected: hs a"

# DEVICES
# name, model, drain, gate, source and bulk in pa_core
DEVICES = [
    ("M1", "sky130_fd_pr__nfet_01v8", "MID", "G1", "VSS", "VSS"),
    ("M2", "sky130_fd_pr__nfet_g5v0d10v5", "D", "vc2", "MID", "VSS"),
]
VERSIONS = ("fingers", "merged")

# quantity, analysis, gate and drain volts, description
CONDITIONS = [
    ("id_0v1", "op", 1.8, 0.1, "drain current on, vd 0.1 V"),
    ("id_1v0", "op", 1.8, 1.0, "drain current on, vd 1.0 V"),
    ("y_off", "ac", 0.0, 1.8, "drain admittance off, vd 1.8 V"),
    ("y_on", "ac", 1.8, 0.1, "drain admittance on, vd 0.1 V"),
]


class CheckError(Exception):
    pass


# NETLISTS
def instances(path, device):
    _, model, drain, gate, source, bulk = device
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")
    try:
        statements = read_statements(lines)
    except NetlistError as error:
        raise CheckError(f"{path}: {error}")

    found = []
    ends = {drain.casefold(), source.casefold()}
    for statement in statements:
        tokens = re.sub(r"\s*=\s*", "=", statement.text).split()
        if len(tokens) < 6 or tokens[0][:1].lower() != "x" or tokens[5].lower() != model.lower():
            continue
        nodes = [node.casefold() for node in tokens[1:5]]
        if nodes[1] != gate.casefold() or nodes[3] != bulk.casefold() or {nodes[0], nodes[2]} != ends:
            continue
        where = f"{path} line {statement.line_number}"
        parameters = {}
        for token in tokens[6:]:
            name, equals, value = token.partition("=")
            if not equals:
                raise CheckError(f"{where}: cannot read '{token}' as a parameter")
            try:
                parameters[name.lower()] = number(value, where)
            except NetlistError as error:
                raise CheckError(str(error))
        for required in ("w", "l"):
            if required not in parameters:
                raise CheckError(f"{where}: {tokens[0]} has no {required}")
        swapped = nodes[0] != drain.casefold()
        found.append((tokens[6:], parameters, swapped))
    return found


def fingers_of(parameters):
    return parameters.get("nf", 1) * parameters.get("m", 1)


def subcircuit(name, device, found):
    model = device[1]
    lines = [f".subckt {name} d g s b"]
    for index, (fields, _, swapped) in enumerate(found):
        ends = "s g d" if swapped else "d g s"
        lines.append(f"x{index} {ends} b {model} {' '.join(fields)}")
    lines.append(f".ends {name}")
    return lines


def deck(extracted, merged, library):
    body = []
    summary = []
    for device in DEVICES:
        name, model = device[:2]
        versions = {"fingers": instances(extracted, device), "merged": instances(merged, device)}
        if not versions["fingers"]:
            raise CheckError(f"no {name} fingers ({model}) found in {extracted}")
        if len(versions["merged"]) != 1:
            raise CheckError(f"{len(versions['merged'])} merged {name} instances ({model}) found in {merged}, "
                             "not one")

        # Both versions must draw the same device before they are compared.
        sizes = {}
        for version, found in versions.items():
            count = sum(fingers_of(parameters) for _, parameters, _ in found)
            width = sum(parameters["w"] * parameters.get("m", 1) for _, parameters, _ in found)
            lengths = {parameters["l"] for _, parameters, _ in found}
            if len(lengths) != 1:
                raise CheckError(f"{name} {version} has more than one length")
            sizes[version] = (width, lengths.pop())
            summary.append(f"{name} {version}: {len(found)} lines, {count:g} fingers, "
                           f"w {width:g} um, l {sizes[version][1]:g} um")
            body += subcircuit(f"{name.lower()}_{version}", device, found)
        if not all(math.isclose(merged, fingers, rel_tol=1e-6)
                   for merged, fingers in zip(sizes["merged"], sizes["fingers"])):
            raise CheckError(f"{name} merged (w, l {sizes['merged']}) is not the same device as its "
                             f"fingers (w, l {sizes['fingers']})")

    # BENCH
    bench = []
    control = []
    for device in DEVICES:
        name = device[0].lower()
        bench.append(f"vg_{name} g_{name} 0 dc 0")
        for version in VERSIONS:
            tag = f"{name}_{version}"
            bench.append(f"x_{tag} d_{tag} g_{name} 0 0 {tag}")
            bench.append(f"vd_{tag} d_{tag} 0 dc 0 ac 1")

    for quantity, analysis, gate, drain, _ in CONDITIONS:
        for device in DEVICES:
            name = device[0].lower()
            control.append(f"alter vg_{name} dc = {gate}")
            for version in VERSIONS:
                control.append(f"alter vd_{name}_{version} dc = {drain}")
        control.append("op" if analysis == "op" else f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")

        # A source's current flows from its plus node through it, so the current into the drain is
        # its negative. echo cannot print more than six digits, so print gives the value.
        for device in DEVICES:
            for version in VERSIONS:
                tag = f"{device[0].lower()}_{version}"
                control.append(f"let {quantity} = -vd_{tag}#branch")
                control.append(f'echo -n "merge_check {device[0]} {version} "')
                control.append(f"print {quantity}")

    title = "merge check of pa_core's M1 and M2, extracted fingers against merged instances"
    lines = [title, f".lib {library} tt", *body, *bench,
             ".control", "set num_threads=1", "set numdgt=10", *control, "echo merge_check done", ".endc",
             ".end"]
    return "\n".join(lines) + "\n", summary


# JUDGING
def read_values(log):
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {log}: {error}")
    if HSA_BANNER not in text:
        raise CheckError(f"{log}: ngspice did not report ngbehavior=hsa")

    values = {}
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.I) or "aborted" in line.lower():
            raise CheckError(f"{log}: ngspice reported '{line.strip()}'")
        tokens = line.split()
        if not tokens or tokens[0] != "merge_check" or tokens[1:] == ["done"]:
            continue
        if len(tokens) != 6 or tokens[4] != "=":
            raise CheckError(f"{log}: cannot read '{line.strip()}'")
        key = tuple(tokens[1:4])
        if key in values:
            raise CheckError(f"{log}: {' '.join(key)} given twice")
        numbers = []
        for part in tokens[5].split(","):
            try:
                numbers.append(float(part))
            except ValueError:
                raise CheckError(f"{log}: cannot read '{part}' in '{line.strip()}' as a number")
        values[key] = numbers
    if "merge_check done" not in text:
        raise CheckError(f"{log}: ngspice did not finish the check")
    return values


def value_of(values, key, analysis):
    if key not in values:
        raise CheckError(f"no value for {' '.join(key)}")
    numbers = values[key]
    expected = 1 if analysis == "op" else 2
    if len(numbers) != expected:
        raise CheckError(f"{' '.join(key)} has {len(numbers)} numbers, not {expected}")
    value = complex(*numbers) if analysis == "ac" else numbers[0]
    if not cmath.isfinite(value):
        raise CheckError(f"{' '.join(key)} is not finite")
    return value


def shown(value, unit):
    value *= 1e3
    if isinstance(value, complex):
        return f"{value.real:.6g} {'-' if value.imag < 0 else '+'} j{abs(value.imag):.6g} m{unit}"
    return f"{value:.6g} m{unit}"


def judge(values):
    report = []
    worst = None
    for device in DEVICES:
        name = device[0]
        for quantity, analysis, _, _, description in CONDITIONS:
            unit = "A" if analysis == "op" else "S"
            fingers = value_of(values, (name, "fingers", quantity), analysis)
            merged = value_of(values, (name, "merged", quantity), analysis)
            if fingers == 0:
                raise CheckError(f"{name} {quantity} of the fingers is zero")
            deviation = abs(merged - fingers) / abs(fingers)
            report.append(f"{name} {description}: fingers {shown(fingers, unit)}, "
                          f"merged {shown(merged, unit)}, {100 * deviation:.3g} %")
            if worst is None or deviation > worst[0]:
                worst = (deviation, f"{name} {quantity}")

    for device in DEVICES:
        name = device[0]
        conductance = [value_of(values, (name, version, "y_off"), "ac").real for version in VERSIONS]
        report.append(f"{name} drain conductance off at {FREQUENCY / 1e9:g} GHz: "
                      f"fingers {conductance[0] * 1e6:.4g} uS, merged {conductance[1] * 1e6:.4g} uS")
    return worst, report


def verdict(log):
    worst, report = judge(read_values(log))
    print("\n".join(report))
    deviation, where = worst
    passed = deviation <= TOLERANCE
    print(f"worst: {where}, {100 * deviation:.3g} % against {100 * TOLERANCE:g} %: "
          f"{'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


# COMMANDS
def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise CheckError(f"{library} is missing")
    return library


def write_deck(arguments):
    text, summary = deck(arguments.extracted, arguments.merged, library_path())
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "merge_check.sp").write_text(text)
    (out / ".spiceinit").write_text("set ngbehavior=hsa\n")
    print("\n".join(summary))
    return out


def run(arguments):
    out = write_deck(arguments)
    log = out / "ngspice.log"

    # ngspice reads .spiceinit from HOME as well, so HOME points at the run folder.
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", "merge_check.sp"], cwd=out, stdout=stream,
                                    stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(out.resolve())},
                                    timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"ngspice did not run: {error}")
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {log}")
    return verdict(log)


def main(argv):
    parser = argparse.ArgumentParser(description="compare pa_core's extracted fingers with the merged netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("run", "deck"):
        sub = commands.add_parser(command)
        sub.add_argument("extracted")
        sub.add_argument("merged")
        sub.add_argument("out")
    commands.add_parser("judge").add_argument("log")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            return run(arguments)
        if arguments.command == "deck":
            write_deck(arguments)
            return 0
        return verdict(arguments.log)
    except CheckError as error:
        print(f"merge_check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
