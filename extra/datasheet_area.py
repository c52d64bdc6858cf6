#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pameas  # noqa: E402  (the bench measurements' number checks)

# ASSUMPTIONS
# Every MIM outside the core is drawn as listed, with 2 um around it for the capm spacing
# (0.84 um) and the metal3 plate's enclosure.
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MARGIN_UM = 2.0
# Square spirals on the top metal for Q = 10, sized by the modified Wheeler formula (Mohan,
# Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances",
# IEEE JSSC 34(10), 1999). Trace and gap as for a thick top-metal spiral, a hollow spiral
# (fill ratio at most 0.5) for Q, and 30 um of clearance on every side of the square.
COIL_TRACE_UM = 10.0
COIL_GAP_UM = 2.0
COIL_FILL_MAX = 0.5
COIL_CLEARANCE_UM = 30.0
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
MU0 = 4e-7 * math.pi
TURNS = [turns / 4 for turns in range(6, 41)]      # 1.5 to 10 turns in quarter turns

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|h|ohm|v|a|s)?$")


class AreaError(Exception):
    pass


# NETLIST
def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def instance_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        # an end-of-line comment starts at ';', as ngspice reads it
        stripped = line.split(";", 1)[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return [(number, line) for number, line in lines if line[0] in "xX"]


def parameters(fields, where):
    values = {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            values[name.lower()] = spice_number(value, where)
    return values


def read_parts(paths):
    mims = []
    coils = []
    for path in paths:
        for number, line in instance_lines(path):
            fields = line.split()
            where = f"{Path(path).name} line {number}"
            names = [field for field in fields if "=" not in field]
            model = names[-1].lower()
            values = parameters(fields, where)
            if model == MIM:
                if "w" not in values or "l" not in values:
                    raise AreaError(f"{where}: {fields[0]} lacks w or l")
                mims.append((fields[0], values["w"], values["l"]))
            elif model == "coil":
                if "l" not in values:
                    raise AreaError(f"{where}: coil {fields[0]} lacks l")
                coils.append((fields[0], values["l"]))
    if not mims and not coils:
        raise AreaError("no MIM capacitor and no coil in " + ", ".join(map(str, paths)))
    return mims, coils


# COIL FOOTPRINT
def wheeler_inductance(outer_um, turns):
    inner_um = outer_um - 2 * turns * COIL_TRACE_UM - 2 * (turns - 1) * COIL_GAP_UM
    if inner_um <= 0:
        return None, None
    average = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill), fill


def outer_dimension(henry, turns):
    # the inductance grows with the outer dimension at fixed turns, so bisect
    low = 2 * turns * COIL_TRACE_UM + 2 * (turns - 1) * COIL_GAP_UM
    high = 1e5
    if wheeler_inductance(high, turns)[0] < henry:
        return None
    for _ in range(200):
        middle = (low + high) / 2
        value, _ = wheeler_inductance(middle, turns)
        if value is None or value < henry:
            low = middle
        else:
            high = middle
    _, fill = wheeler_inductance(high, turns)
    return high if fill <= COIL_FILL_MAX else None


def coil_outer_um(henry):
    if not henry > 0:
        raise AreaError(f"coil of {henry:g} H")
    sizes = [size for size in (outer_dimension(henry, turns) for turns in TURNS) if size]
    if not sizes:
        raise AreaError(f"no spiral of {henry * 1e9:.3g} nH fits the assumptions")
    return min(sizes)


# COMMAND LINE
def estimate(paths, core_width, core_height):
    mims, coils = read_parts(paths)
    mim_plates = sum(width * length for _, width, length in mims)
    mim_area = sum((width + MIM_MARGIN_UM) * (length + MIM_MARGIN_UM)
                   for _, width, length in mims)
    figures = [
        ("core_um2", core_width * core_height),
        ("mim_count", len(mims)),
        ("mim_plate_um2", mim_plates),
        ("mim_area_um2", mim_area),
    ]
    coil_area = 0.0
    names = [name.lower() for name, _ in coils]
    if len(set(names)) != len(names):
        raise AreaError("two coils share an instance name: " + ", ".join(names))
    for name, henry in coils:
        outer = coil_outer_um(henry)
        figures.append((f"coil_{name.lower()}_outer_um", outer))
        coil_area += (outer + 2 * COIL_CLEARANCE_UM) ** 2
    figures += [
        ("coil_area_um2", coil_area),
        ("total_mm2", (core_width * core_height + mim_area + coil_area) * 1e-6),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_area.py",
                                     description="Estimate the area of the whole IP.")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--core-um", nargs=2, type=pameas.positive_float, required=True,
                        metavar=("WIDTH", "HEIGHT"), help="drawn core, um")
    args = parser.parse_args(argv)
    try:
        figures = estimate(args.netlists, *args.core_um)
    except AreaError as error:
        print(f"datasheet_area: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
