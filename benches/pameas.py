#!/usr/bin/env python3
import argparse
import cmath
import itertools
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

# CONSTANTS
LOAD_OHM = 50.0
MIN_STEPS_PER_CYCLE = 16         # coarser simulator output is refused
TIME_TOL = 1e-15                 # seconds
SETTLE_CYCLES = 10
SETTLE_SHIFT = 30e-9
SETTLE_LIMIT_DB = 0.05
WAKE_BAND_DB = 1.0
PD_START = 5e-9
PD_GUARD = 1e-9
PD_MIN_SPAN = 5e-9
HARMONIC_FLOOR_DBC = -300.0
STAB_LOOP_FLOOR = 1e-30
STAB_K_DEGENERATE = 1e6
RING_BASE = 2e-9
RING_FIRST = (0.0, 5e-9)
RING_LEFT = (20e-9, 25e-9)
RING_MIN_FIRST = 1e-3
IDLE_SPAN = 5e-9
IDLE_SPREAD = 0.1e-3    # largest swing of a quiescent current over its window
REFLECTION_TOL = 0.01   # measured load against the asked-for reflection
VTH_SPREAD = 1e-3       # largest drift of the threshold finger's vth over its window
DRIVE_DB_TOL = 0.01     # measured drive imbalance against the asked-for one
DRIVE_DEG_TOL = 0.1

MODE_CODES = ("11", "10", "01", "00")   # from full power down

STANDARD_COLUMNS = ("time", "v(rfout)", "v(vsup)", "i(vsup)", "i(vpin)")
RING_COLUMNS = ("time", "v(vsup)", "i(vsup)", "i(vpin)")
CORE_COLUMNS = ("time", "i(vdrain)")
S_COLUMNS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")

DEVICE_KINDS = ("lv", "hv")
TERMINALS = ("d", "g", "s", "b")
STRESS_PAIRS = {
    "lv": {"lv_max_v": list(itertools.combinations(TERMINALS, 2))},
    "hv": {"hv_ds_max_v": [("d", "s")],
           "hv_g_max_v": [("g", "d"), ("g", "s"), ("g", "b")]},
}
STRESS_FIGURES = ("lv_max_v", "hv_ds_max_v", "hv_g_max_v")

Device = namedtuple("Device", "name kind terminals line")
Peak = namedtuple("Peak", "volts device pair time source")


class MeasureError(Exception):
    pass


class Trace(dict):
    def __init__(self, columns, source):
        super().__init__(columns)
        self.source = source


def ns(seconds):
    return f"{seconds * 1e9:.3f} ns"


# READING
class Table:
    def __init__(self, path, columns, lines):
        self.path = Path(path)
        self.columns = columns
        self.lines = lines

    def column(self, name):
        if name not in self.columns:
            known = " ".join(self.columns)
            raise MeasureError(f"{self.path.name} has no column {name} (columns: {known})")
        return self.columns[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: column {name} is complex, expected real")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: column {name} needs real and imaginary columns")
        return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None


def read_table(path):
    path = Path(path)
    text = read_text(path)

    records = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
               if line.strip()]
    if not records:
        raise MeasureError(f"{path.name} is empty")
    names = records[0][1]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path.name} has no header line (wrdata needs wr_vecnames)")
    if len(records) == 1:
        raise MeasureError(f"{path.name} has a header but no data rows")

    rows = []
    lines = []
    for number, fields in records[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, "
                               f"header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: '{field}' in column {name} "
                                   f"is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: column {name} is {field}")
            row.append(value)
        rows.append(row)
        lines.append(number)

    data = np.array(rows)
    return Table(path, group_columns(path, names, data), lines)


def group_columns(path, names, data):
    # A complex vector is written as two adjacent columns of the same name.
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path.name}: column {name} appears more than once")
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width == 1:
            columns[name] = data[:, index]
        elif width == 2:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            raise MeasureError(f"{path.name}: column {name} appears {width} times in a row")
        index += width
    return columns


def load_transient(path, required):
    table = read_table(path)
    time = table.real("time")
    for name in required:
        table.real(name)

    steps = np.diff(time)
    back = np.flatnonzero(steps < 0)
    if back.size:
        index = back[0] + 1
        raise MeasureError(f"{table.path.name} line {table.lines[index]}: time goes back "
                           f"from {time[index - 1]:e} to {time[index]:e}")

    # ngspice repeats time points at breakpoints
    keep = np.concatenate(([True], steps > 0))
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{table.path.name} holds fewer than two time points")
    return Trace({name: values[keep] for name, values in table.columns.items()
                  if not np.iscomplexobj(values)}, table.path.name)


# WINDOWS
def check_span(time, start, stop, source=""):
    if start < time[0] - TIME_TOL or stop > time[-1] + TIME_TOL or stop <= start:
        where = f" in {source}" if source else ""
        raise MeasureError(f"window {ns(start)} to {ns(stop)} is outside the run{where}, "
                           f"which covers {ns(time[0])} to {ns(time[-1])}")


def window_points(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return points, samples


def window_mean(time, values, start, stop, source=""):
    check_span(time, start, stop, source)
    points, samples = window_points(time, values, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def window_peak(time, values, start, stop, source=""):
    check_span(time, start, stop, source)
    points, samples = window_points(time, values, start, stop)
    return float(np.max(np.abs(samples)))


def harmonic_phasor(time, values, stop, freq, cycles, order=1, source=""):
    period = 1.0 / freq
    start = stop - cycles * period
    check_span(time, start, stop, source)

    steps = np.count_nonzero((time >= start - TIME_TOL) & (time <= stop + TIME_TOL)) - 1
    if steps < MIN_STEPS_PER_CYCLE * cycles:
        where = f" in {source}" if source else ""
        raise MeasureError(f"only {steps} time steps in {cycles} carrier cycles ending at "
                           f"{ns(stop)}{where}, need {MIN_STEPS_PER_CYCLE} a cycle")

    # Trapezoid rule on the simulator's own points. Resampling a linear interpolation
    # instead would low-pass the trace by about (2 pi f h)^2 / 12 for a step h.
    points, samples = window_points(time, values, start, stop)
    phase = 2 * np.pi * order * freq * (points - start)
    span = stop - start
    cosine = 2 / span * np.trapezoid(samples * np.cos(phase), points)
    sine = 2 / span * np.trapezoid(samples * np.sin(phase), points)
    return complex(cosine, -sine)


def harmonic_power(time, volts, stop, freq, cycles, order=1, load=LOAD_OHM, source=""):
    return abs(harmonic_phasor(time, volts, stop, freq, cycles, order, source)) ** 2 / (2 * load)


def to_dbm(watts, what="power"):
    if not watts > 0:
        raise MeasureError(f"{what} is {watts:g} W, cannot express it in dBm")
    return 10 * math.log10(watts / 1e-3)


def to_dbc(harmonic, carrier):
    if harmonic <= 0:
        return HARMONIC_FLOOR_DBC
    return max(10 * math.log10(harmonic / carrier), HARMONIC_FLOOR_DBC)


# CARRIER MEASURES
def settled_pout(trace, freq):
    time = trace["time"]
    volts = trace["v(rfout)"]
    source = trace.source
    stop = time[-1]

    recent = harmonic_power(time, volts, stop, freq, SETTLE_CYCLES, source=source)
    earlier = harmonic_power(time, volts, stop - SETTLE_SHIFT, freq, SETTLE_CYCLES,
                             source=source)
    recent_dbm = to_dbm(recent, f"Pout of the last {SETTLE_CYCLES} cycles in {source}")
    earlier_dbm = to_dbm(earlier, f"Pout {ns(SETTLE_SHIFT)} before the end of {source}")
    drift = recent_dbm - earlier_dbm
    if abs(drift) > SETTLE_LIMIT_DB:
        raise MeasureError(f"{source} not settled: Pout moved {drift:+.4f} dB between the "
                           f"{SETTLE_CYCLES} cycles ending at {ns(stop - SETTLE_SHIFT)} and "
                           f"those ending at {ns(stop)} (limit {SETTLE_LIMIT_DB} dB)")
    return recent, drift


def supply_power(trace, freq, cycles=SETTLE_CYCLES):
    time = trace["time"]
    stop = time[-1]
    delivered = trace["v(vsup)"] * -trace["i(vsup)"]
    watts = window_mean(time, delivered, stop - cycles / freq, stop, trace.source)
    if not watts > 0:
        raise MeasureError(f"{trace.source}: supply delivers {watts * 1e3:.4g} mW, "
                           f"expected a positive DC power (check the i(vsup) sign)")
    return watts


def pae_percent(pout, pin, pdc):
    return 100.0 * (pout - pin) / pdc


def wake_time(trace, freq, release, final_dbm):
    time = trace["time"]
    volts = trace["v(rfout)"]
    source = trace.source
    period = 1.0 / freq
    if release < time[0] - TIME_TOL:
        raise MeasureError(f"release at {ns(release)} is before the run starts")

    count = int(math.floor((time[-1] - release) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole carrier cycle between release at {ns(release)} "
                           f"and the end of {source}")
    stops = release + period * np.arange(1, count + 1)
    with np.errstate(divide="ignore"):
        levels = np.array([10 * np.log10(harmonic_power(time, volts, stop, freq, 1,
                                                        source=source) / 1e-3)
                           for stop in stops])

    outside = np.flatnonzero(~(np.abs(levels - final_dbm) <= WAKE_BAND_DB))
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= count:
        raise MeasureError(f"the last one-cycle window of {source} is "
                           f"{levels[-1] - final_dbm:+.3f} dB from the final Pout, outside "
                           f"the {WAKE_BAND_DB} dB band")
    return stops[first] - release


def powerdown_current(trace, freq, release):
    stop = release - PD_GUARD
    span = stop - PD_START
    if span < PD_MIN_SPAN:
        raise MeasureError(f"power-down window {ns(PD_START)} to {ns(stop)} is shorter "
                           f"than {ns(PD_MIN_SPAN)}")
    cycles = int(math.floor(span * freq + 1e-9))
    end = PD_START + cycles / freq
    current = window_mean(trace["time"], trace["i(vpin)"], PD_START, end, trace.source)
    return abs(current), end, cycles


# STRESS
def read_devices(path):
    path = Path(path)
    text = read_text(path)

    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 6:
            raise MeasureError(f"{path.name} line {number}: expected NAME KIND D G S B, "
                               f"found {len(fields)} fields")
        name, kind = fields[0], fields[1]
        if kind not in DEVICE_KINDS:
            raise MeasureError(f"{path.name} line {number}: unknown kind '{kind}' "
                               f"(use {' or '.join(DEVICE_KINDS)})")
        if any(device.name == name for device in devices):
            raise MeasureError(f"{path.name} line {number}: device {name} listed twice")
        devices.append(Device(name, kind, dict(zip(TERMINALS, fields[2:])), number))

    for kind in DEVICE_KINDS:
        if not any(device.kind == kind for device in devices):
            raise MeasureError(f"{path.name} lists no {kind} device")
    return devices


def check_device_columns(devices, trace):
    for device in devices:
        for terminal, node in device.terminals.items():
            if node != "0" and node not in trace:
                raise MeasureError(f"{trace.source} has no column {node} "
                                   f"(device {device.name} terminal {terminal}, "
                                   f"line {device.line})")


def stress_scan(devices, trace):
    time = trace["time"]
    ground = np.zeros_like(time)
    worst = {}
    for device in devices:
        volts = {terminal: ground if node == "0" else trace[node]
                 for terminal, node in device.terminals.items()}
        for figure, pairs in STRESS_PAIRS[device.kind].items():
            for first, second in pairs:
                spread = np.abs(volts[first] - volts[second])
                index = int(np.argmax(spread))
                if figure not in worst or spread[index] > worst[figure].volts:
                    worst[figure] = Peak(float(spread[index]), device.name,
                                         f"{first}-{second}", float(time[index]),
                                         trace.source)
    return worst


def drain_peak(trace, column):
    values = trace[column]
    index = int(np.argmax(values))
    return Peak(float(values[index]), column, "", float(trace["time"][index]),
                trace.source)


# STABILITY
def stability(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    degenerate = loop < STAB_LOOP_FLOOR
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    k = np.where(degenerate, STAB_K_DEGENERATE,
                 numerator / (2 * np.where(degenerate, 1.0, loop)))
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b1, degenerate


# RING
def ring_scan(time, nodes, kicks, source=""):
    worst = None
    for kick in kicks:
        counted = 0
        for name, volts in nodes.items():
            rest = window_mean(time, volts, kick - RING_BASE, kick, source)
            first = window_peak(time, volts - rest, kick + RING_FIRST[0],
                                kick + RING_FIRST[1], source)
            left = window_peak(time, volts - rest, kick + RING_LEFT[0],
                               kick + RING_LEFT[1], source)
            if first < RING_MIN_FIRST:
                continue
            counted += 1
            ratio = left / first
            if worst is None or ratio > worst[0]:
                worst = (ratio, kick, name, first, left)
        if counted == 0:
            raise MeasureError(f"kick at {ns(kick)} moved no observed node by "
                               f"{RING_MIN_FIRST * 1e3:g} mV or more")
    return worst


# BENCHES
def frequency_tag(freq):
    return f"{round(freq / 1e6):d}"


def measure_func(args, folder):
    trace = load_transient(folder / "func.dat", STANDARD_COLUMNS)
    pout, drift = settled_pout(trace, args.freq)
    pdc = supply_power(trace, args.freq)
    pout_dbm = to_dbm(pout)
    wake = wake_time(trace, args.freq, args.release, pout_dbm)
    current, end, cycles = powerdown_current(trace, args.freq, args.release)

    note(f"settle drift {drift:+.4f} dB")
    note(f"power-down current over {ns(PD_START)} to {ns(end)} ({cycles} cycles)")
    return [
        ("pout_dbm", pout_dbm),
        ("pdc_mw", pdc * 1e3),
        ("pae_pct", pae_percent(pout, args.pin_mw * 1e-3, pdc)),
        ("wake_ns", wake * 1e9),
        ("pd_ua", current * 1e6),
    ]


def measure_pout(args, folder):
    tags = [frequency_tag(freq) for freq in args.freqs]
    if len(set(tags)) != len(tags):
        raise MeasureError(f"frequencies {args.freqs} share a MHz tag")

    rows = []
    for freq, tag in zip(args.freqs, tags):
        trace = load_transient(folder / f"pout_{tag}.dat", STANDARD_COLUMNS)
        pout, drift = settled_pout(trace, freq)
        pdc = supply_power(trace, freq)
        levels = harmonic_levels(trace, freq, pout)
        pae = pae_percent(pout, args.pin_mw * 1e-3, pdc)
        rows.append((tag, to_dbm(pout), pae, levels))
        note(f"{tag} MHz: pout {to_dbm(pout):.3f} dBm, pdc {pdc * 1e3:.3f} mW, "
             f"pae {pae:.2f} %, h2 {levels[0]:.2f} dBc, h3 {levels[1]:.2f} dBc, "
             f"settle drift {drift:+.4f} dB")

    figures = [
        ("pout_min_dbm", min(row[1] for row in rows)),
        ("pout_max_dbm", max(row[1] for row in rows)),
        ("pae_min_pct", min(row[2] for row in rows)),
        ("harmonic_max_dbc", max(max(row[3]) for row in rows)),
    ]
    for tag, pout_dbm, pae, _ in rows:
        figures.append((f"pout_{tag}_dbm", pout_dbm))
        figures.append((f"pae_{tag}_pct", pae))
    return figures


def harmonic_levels(trace, freq, pout, orders=(2, 3)):
    """Harmonics of v(rfout) over the settle window, in dBc against the carrier power."""
    stop = trace["time"][-1]
    return [to_dbc(harmonic_power(trace["time"], trace["v(rfout)"], stop, freq, SETTLE_CYCLES,
                                  order, source=trace.source), pout)
            for order in orders]


def measure_pdc(args, folder):
    halves = switch_halves(args)
    drive = drive_columns(args)
    extra = [name for half in halves for name in half] + ([args.vth] if halves else [])
    extra += list(drive) + ([args.mid] if args.mid else [])
    trace = load_transient(folder / "pdc.dat", STANDARD_COLUMNS + tuple(extra))
    pout, drift = settled_pout(trace, args.freq)
    pdc = supply_power(trace, args.freq)
    note(f"settle drift {drift:+.4f} dB")
    if drive:
        check_drive(trace, args.freq, drive, args.weaker_db, args.late_deg)

    figures = [("pdc_mw", pdc * 1e3), ("pout_dbm", to_dbm(pout))]
    if args.harmonics:
        levels = harmonic_levels(trace, args.freq, pout)
        note(f"h2 {levels[0]:.2f} dBc, h3 {levels[1]:.2f} dBc")
        figures += [("h2_dbc", levels[0]), ("harmonic_max_dbc", max(levels))]
    if halves:
        figures += switch_figures(trace, args.freq, halves, args.vth)
    if args.mid:
        stop = trace["time"][-1]
        current = window_mean(trace["time"], trace[args.mid], stop - SETTLE_CYCLES / args.freq,
                              stop, trace.source)
        figures.append(("mid_dc_ma", current * 1e3))
    return figures


# SWITCH GATE
def switch_halves(args):
    """(gate, bias, drain) columns of each half, or none when the switch is not measured."""
    lists = (args.gate, args.bias, args.drain)
    if all(item is None for item in lists) and args.vth is None:
        return []
    if any(item is None for item in lists) or args.vth is None:
        raise MeasureError("--gate, --bias, --drain and --vth go together")
    if len({len(item) for item in lists}) != 1:
        raise MeasureError(f"--gate, --bias and --drain name {len(args.gate)}, "
                           f"{len(args.bias)} and {len(args.drain)} columns, one for each half")
    return list(zip(*lists))


def threshold(trace, column, start, stop):
    _, samples = window_points(trace["time"], trace[column], start, stop)
    spread = float(np.max(samples) - np.min(samples))
    if spread > VTH_SPREAD:
        raise MeasureError(f"{trace.source}: {column} moves {spread * 1e3:.3f} mV over the last "
                           f"{SETTLE_CYCLES} cycles, so its finger is not on a fixed bias")
    volts = float(np.mean(samples))
    if not volts > 0:
        raise MeasureError(f"{trace.source}: {column} is {volts:.4g} V, expected a positive "
                           f"threshold")
    return volts


def rising_crossings(time, values, level):
    """Times at which values pass upward through level, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def turn_on_drain(trace, freq, gate, drain, level):
    """Highest drain voltage where the gate rises through level, and its time, over the
    settle window; every cycle must hold a crossing."""
    time = trace["time"]
    period = 1.0 / freq
    stop = time[-1]
    start = stop - SETTLE_CYCLES * period
    check_span(time, start, stop, trace.source)
    points, samples = window_points(time, trace[gate], start, stop)
    crossings = rising_crossings(points, samples, level)

    cycles = np.floor((crossings - start) / period + TIME_TOL / period).astype(int)
    missing = sorted(set(range(SETTLE_CYCLES)) - set(cycles.tolist()))
    if missing:
        raise MeasureError(f"{trace.source}: {gate} does not rise through {level:.4f} V in "
                           f"{len(missing)} of the last {SETTLE_CYCLES} cycles (first from "
                           f"{ns(start + missing[0] * period)})")
    volts = np.interp(crossings, time, trace[drain])
    index = int(np.argmax(volts))
    return float(volts[index]), float(crossings[index])


def switch_figures(trace, freq, halves, vth):
    """G1 offset from its bias (the one of larger magnitude, signed) and the drain voltage
    at switch turn-on (the higher), over the halves."""
    time = trace["time"]
    stop = time[-1]
    start = stop - SETTLE_CYCLES / freq
    level = threshold(trace, vth, start, stop)
    note(f"switch threshold {level:.4f} V from {vth}")

    offsets = []
    turn_on = []
    for gate, bias, drain in halves:
        offset = window_mean(time, trace[gate] - trace[bias], start, stop, trace.source)
        volts, instant = turn_on_drain(trace, freq, gate, drain, level)
        note(f"{gate}: {offset * 1e3:+.4f} mV from {bias}; {drain} {volts:.4f} V at the "
             f"turn-on at {ns(instant)}")
        offsets.append(offset)
        turn_on.append(volts)
    offset = offsets[int(np.argmax(np.abs(offsets)))]
    return [("g1_offset_mv", offset * 1e3), ("v_on_v", max(turn_on))]


# DRIVE
def drive_columns(args):
    given = (args.drive, args.weaker_db, args.late_deg)
    if all(item is None for item in given):
        return ()
    if any(item is None for item in given):
        raise MeasureError("--drive, --weaker-db and --late-deg go together")
    return tuple(args.drive)


def check_drive(trace, freq, drive, weaker_db, late_deg):
    """The negative source must be weaker and later than the antiphase of the positive one by
    what was asked, or the deck did not get its parameters."""
    time = trace["time"]
    positive, negative = (harmonic_phasor(time, trace[name], time[-1], freq, SETTLE_CYCLES,
                                          source=trace.source) for name in drive)
    if abs(positive) == 0 or abs(negative) == 0:
        raise MeasureError(f"{trace.source}: no carrier in {drive[0]} or {drive[1]}")
    ratio = -positive / negative
    found_db = 20 * math.log10(abs(ratio))
    found_deg = math.degrees(cmath.phase(ratio))
    note(f"drive: {drive[1]} {found_db:.4f} dB weaker and {found_deg:.3f} degrees later than "
         f"the antiphase of {drive[0]}")
    if abs(found_db - weaker_db) > DRIVE_DB_TOL or abs(found_deg - late_deg) > DRIVE_DEG_TOL:
        raise MeasureError(f"{trace.source}: the drive is {found_db:.4f} dB weaker and "
                           f"{found_deg:.3f} degrees later, not {weaker_db:g} dB and "
                           f"{late_deg:g} degrees")


def code_list(text):
    """Codes from full power down, as the level runs are named: 11 first, then any of the
    lower codes in their order."""
    codes = [item.strip() for item in text.split(",")]
    if (len(codes) < 2 or codes[0] != MODE_CODES[0] or len(set(codes)) != len(codes)
            or any(code not in MODE_CODES for code in codes)
            or codes != sorted(codes, key=MODE_CODES.index)):
        raise argparse.ArgumentTypeError(f"'{text}' is not 11 followed by lower codes in order")
    return codes


def measure_level(args, folder):
    codes = args.codes
    rows = {}
    for code in codes:
        trace = load_transient(folder / f"level_{code}.dat", STANDARD_COLUMNS + (args.vc2,))
        pout, drift = settled_pout(trace, args.freq)
        pdc = supply_power(trace, args.freq)
        stop = trace["time"][-1]
        vc2 = window_mean(trace["time"], trace[args.vc2], stop - SETTLE_CYCLES / args.freq,
                          stop, trace.source)
        rows[code] = (to_dbm(pout), pdc, pae_percent(pout, args.pin_mw * 1e-3, pdc), vc2)
        note(f"code {code}: pout {to_dbm(pout):.3f} dBm, pdc {pdc * 1e3:.3f} mW, "
             f"pae {rows[code][2]:.2f} %, vc2 {vc2:.4f} V, settle drift {drift:+.4f} dB")

    figures = []
    for code, (pout_dbm, pdc, pae, vc2) in rows.items():
        figures += [(f"pout_{code}_dbm", pout_dbm), (f"pdc_{code}_mw", pdc * 1e3),
                    (f"pae_{code}_pct", pae), (f"vc2_{code}_v", vc2)]
    full = rows[codes[0]][0]
    for code in codes[1:]:
        figures.append((f"step_{code}_db", rows[code][0] - full))
    gaps = [rows[above][0] - rows[code][0] for above, code in zip(codes, codes[1:])]
    figures.append(("gap_min_db", min(gaps)))
    return figures


def stress_worst(devices, traces, drain):
    worst = {}
    for trace in traces:
        check_device_columns(devices, trace)
        found = stress_scan(devices, trace)
        found["drain_peak_v"] = drain_peak(trace, drain)
        for figure, peak in found.items():
            if figure not in worst or peak.volts > worst[figure].volts:
                worst[figure] = peak
    return worst


def stress_figures(worst):
    for figure in STRESS_FIGURES:
        peak = worst[figure]
        note(f"{figure}: {peak.volts:.4f} V on {peak.device} {peak.pair} "
             f"at {ns(peak.time)} in {peak.source}")
    peak = worst["drain_peak_v"]
    note(f"drain_peak_v: {peak.volts:.4f} V on {peak.device} at {ns(peak.time)} "
         f"in {peak.source}")
    return [(figure, worst[figure].volts) for figure in STRESS_FIGURES + ("drain_peak_v",)]


def measure_stress(args, folder):
    devices = read_devices(args.devices)
    traces = []
    for freq in args.freqs:
        trace = load_transient(folder / f"stress_{frequency_tag(freq)}.dat",
                               STANDARD_COLUMNS + (args.drain,))
        settled_pout(trace, freq)
        traces.append(trace)

    figures = []
    if args.steps_freq is not None:
        if None in (args.first_step, args.return_step, args.vc2):
            raise MeasureError("--steps-freq needs --first-step, --return-step and --vc2")
        if not args.return_step > args.first_step:
            raise MeasureError("the return step must come after the first step")
        trace = load_transient(folder / "stress_steps.dat",
                               STANDARD_COLUMNS + (args.drain, args.vc2))
        settled_pout(trace, args.steps_freq)
        traces.append(trace)
        figures.append(("vc2_step_ratio", vc2_step_ratio(trace, args.vc2, args.steps_freq,
                                                         args.first_step, args.return_step)))
    return stress_figures(stress_worst(devices, traces, args.drain)) + figures


def vc2_step_ratio(trace, column, freq, first_step, return_step):
    """Highest one-cycle mean of VC2 from the first code step to 10 cycles after the return
    to code 11, over its code-11 mean before the steps."""
    time = trace["time"]
    period = 1.0 / freq
    reference = window_mean(time, trace[column], first_step - SETTLE_CYCLES * period,
                            first_step, trace.source)
    if not reference > 0:
        raise MeasureError(f"{trace.source}: {column} is {reference:.4g} V before the first "
                           f"code step, expected a positive bias")
    stop = return_step + SETTLE_CYCLES * period
    check_span(time, first_step, stop, trace.source)
    cycles = int((stop - first_step) / period + TIME_TOL / period)
    means = [window_mean(time, trace[column], first_step + index * period,
                         first_step + (index + 1) * period, trace.source)
             for index in range(cycles)]
    index = int(np.argmax(means))
    note(f"{column}: {reference:.4f} V at code 11, highest cycle mean {means[index]:.4f} V "
         f"at {ns(first_step + index * period)} in {trace.source}")
    return means[index] / reference


def reflection(impedance, reference=LOAD_OHM):
    return (impedance - reference) / (impedance + reference)


def measure_rugged(args, folder):
    devices = read_devices(args.devices)
    trace = load_transient(folder / "rugged.dat",
                           STANDARD_COLUMNS + (args.drain, args.load_v, args.load_i))
    settled_pout(trace, args.freq)

    # carrier phasors over the settle window
    time = trace["time"]
    phasors = {name: harmonic_phasor(time, trace[name], time[-1], args.freq, SETTLE_CYCLES,
                                     source=trace.source)
               for name in ("v(rfout)", args.load_v, args.load_i)}
    current = phasors[args.load_i]
    if abs(current) == 0:
        raise MeasureError(f"{trace.source}: no carrier in {args.load_i}")
    pload = 0.5 * (phasors[args.load_v] * current.conjugate()).real
    if not pload > 0:
        raise MeasureError(f"{trace.source}: the load resistor takes {pload * 1e3:.4g} mW at "
                           f"the carrier, expected a positive power (check the "
                           f"{args.load_i} sign)")

    # The load must reflect what the phase asks for, or the deck did not get its parameter.
    impedance = phasors["v(rfout)"] / current
    found = reflection(impedance)
    wanted = (args.vswr - 1) / (args.vswr + 1) * cmath.exp(1j * math.radians(args.phase))
    angle = round(math.degrees(cmath.phase(found)), 2) % 360
    note(f"load {impedance.real:.3f} {impedance.imag:+.3f}j ohm at the carrier, reflection "
         f"{abs(found):.4f} at {angle:.2f} degrees")
    if abs(found - wanted) > REFLECTION_TOL:
        raise MeasureError(f"{trace.source}: the load reflects {abs(found):.4f} at "
                           f"{angle:.2f} degrees, not {abs(wanted):.4f} at {args.phase:g} "
                           f"degrees")

    pdc = supply_power(trace, args.freq)
    figures = stress_figures(stress_worst(devices, [trace], args.drain))
    return figures + [
        ("pload_dbm", to_dbm(pload)),
        ("pdc_mw", pdc * 1e3),
        ("load_r_ohm", impedance.real),
        ("load_x_ohm", impedance.imag),
    ]


def measure_stab(args, folder):
    table = read_table(folder / "stab.dat")
    freq = table.real("frequency")
    k, b1, degenerate = stability(*(table.complex(name) for name in S_COLUMNS))

    if degenerate.any():
        note(f"|S12 S21| below {STAB_LOOP_FLOOR:g} at {np.count_nonzero(degenerate)} points "
             f"(first at {freq[degenerate][0]:.4e} Hz), K taken as {STAB_K_DEGENERATE:g} there")
    note(f"k_min at {freq[np.argmin(k)]:.4e} Hz, b1_min at {freq[np.argmin(b1)]:.4e} Hz")
    return [("k_min", float(np.min(k))), ("b1_min", float(np.min(b1)))]


def measure_ring(args, folder):
    trace = load_transient(folder / "ring.dat", RING_COLUMNS + tuple(args.observe))
    time = trace["time"]
    nodes = {name: trace[name] for name in args.observe}
    ratio, kick, node, first, left = ring_scan(time, nodes, args.kicks, trace.source)

    start = min(args.kicks)
    idle = window_mean(time, -trace["i(vsup)"], start - IDLE_SPAN, start, trace.source)
    note(f"worst ring: {node} after the kick at {ns(kick)}, first {first * 1e3:.3f} mV, "
         f"left {left * 1e3:.3f} mV")
    return [("ring_ratio", ratio), ("idle_ma", idle * 1e3)]


def measure_core(args, folder):
    trace = load_transient(folder / "core.dat", CORE_COLUMNS)
    time = trace["time"]
    stop = float(time[-1])
    if stop - args.span < args.settle:
        raise MeasureError(f"core.dat ends at {ns(stop)}, before the settled window "
                           f"({ns(args.settle)} plus {ns(args.span)})")
    start = stop - args.span
    drain = window_mean(time, trace["i(vdrain)"], start, stop, trace.source)

    # An oscillating core has a plausible mean, so the swing is checked too.
    _, samples = window_points(time, trace["i(vdrain)"], start, stop)
    spread = float(np.max(samples) - np.min(samples))
    if spread > IDLE_SPREAD:
        raise MeasureError(f"{trace.source}: the drain current swings {spread * 1e3:.3f} mA over "
                           f"the last {ns(args.span)}, so it is not a quiescent current "
                           f"(limit {IDLE_SPREAD * 1e3:.3f} mA)")
    return [("output_idle_ma", drain * 1e3)]


MEASURES = {
    "core": measure_core,
    "func": measure_func,
    "pout": measure_pout,
    "pdc": measure_pdc,
    "level": measure_level,
    "stress": measure_stress,
    "rugged": measure_rugged,
    "stab": measure_stab,
    "ring": measure_ring,
}


# COMMAND LINE
def note(text):
    print(text, file=sys.stderr)


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is {value}")
    text = np.format_float_positional(value, precision=6, unique=False, fractional=False,
                                      trim="0")
    return f"{name} = {text}"


def positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' must be a positive number")
    return value


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' must be a finite number")
    return value


def float_list(text):
    return [positive_float(item) for item in text.split(",")]


def name_list(text):
    names = [item.strip() for item in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty name in '{text}'")
    return names


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="pameas.py",
                                     description="Measure a PA testbench run.")
    parser.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    shared = argparse.ArgumentParser(add_help=False)
    shared.add_argument("--dir", default=argparse.SUPPRESS,
                        help="run folder, overrides SIGNOFF_DIR")
    benches = parser.add_subparsers(dest="bench", required=True)

    func = benches.add_parser("func", parents=[shared], help="carrier after power-down release")
    func.add_argument("--freq", type=positive_float, required=True)
    func.add_argument("--release", type=positive_float, required=True)
    func.add_argument("--pin-mw", type=positive_float, default=1.0)

    pout = benches.add_parser("pout", parents=[shared], help="power and PAE across the band")
    pout.add_argument("--freqs", type=float_list, required=True)
    pout.add_argument("--pin-mw", type=positive_float, default=1.0)

    pdc = benches.add_parser("pdc", parents=[shared], help="DC power")
    pdc.add_argument("--freq", type=positive_float, required=True)
    pdc.add_argument("--harmonics", action="store_true",
                     help="also the second harmonic and the larger of the second and third")
    pdc.add_argument("--gate", type=name_list, help="switch gate of each half")
    pdc.add_argument("--bias", type=name_list, help="switch-gate bias node of each half")
    pdc.add_argument("--drain", type=name_list, help="drain of each half")
    pdc.add_argument("--vth", help="threshold of the separate switch finger")
    pdc.add_argument("--mid", help="current through the MID coil")
    pdc.add_argument("--drive", nargs=2, metavar=("POSITIVE", "NEGATIVE"),
                     help="drive sources, each across itself")
    pdc.add_argument("--weaker-db", type=finite_float)
    pdc.add_argument("--late-deg", type=finite_float)

    level = benches.add_parser("level", parents=[shared], help="output power at each mode code")
    level.add_argument("--freq", type=positive_float, required=True)
    level.add_argument("--vc2", required=True)
    level.add_argument("--pin-mw", type=positive_float, default=1.0)
    level.add_argument("--codes", type=code_list, default=list(MODE_CODES),
                       help="the codes run, 11 first (default all four)")

    stress = benches.add_parser("stress", parents=[shared], help="device voltage stress")
    stress.add_argument("--freqs", type=float_list, required=True)
    stress.add_argument("--devices", type=Path, required=True)
    stress.add_argument("--drain", required=True)
    stress.add_argument("--steps-freq", type=positive_float)
    stress.add_argument("--first-step", type=positive_float)
    stress.add_argument("--return-step", type=positive_float)
    stress.add_argument("--vc2")

    rugged = benches.add_parser("rugged", parents=[shared],
                                help="stress, load power and DC power into a mismatch")
    rugged.add_argument("--freq", type=positive_float, required=True)
    rugged.add_argument("--devices", type=Path, required=True)
    rugged.add_argument("--drain", required=True)
    rugged.add_argument("--load-v", required=True, help="voltage across the load resistor")
    rugged.add_argument("--load-i", required=True, help="current through the load resistor")
    rugged.add_argument("--vswr", type=positive_float, required=True)
    rugged.add_argument("--phase", type=finite_float, required=True, help="degrees")

    benches.add_parser("stab", parents=[shared], help="K and B1 from S-parameters")

    core = benches.add_parser("core", parents=[shared], help="quiescent output-stage current")
    core.add_argument("--settle", type=positive_float, required=True)
    core.add_argument("--span", type=positive_float, required=True)

    ring = benches.add_parser("ring", parents=[shared], help="ringing after supply kicks")
    ring.add_argument("--kicks", type=float_list, required=True)
    ring.add_argument("--observe", type=name_list, required=True)

    return parser.parse_args(argv)


def run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def run_bench(prog, measures, args):
    """Measure args.bench in its run folder and print its figures; 1 on any measurement error."""
    try:
        folder = run_folder(args)
        lines = [format_figure(name, value) for name, value in measures[args.bench](args, folder)]
    except MeasureError as error:
        note(f"{prog} {args.bench}: error: {error}")
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run_bench("pameas", MEASURES, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
