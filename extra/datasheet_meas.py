#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pameas  # noqa: E402  (its readers, fitting and figure format serve here too)

MeasureError = pameas.MeasureError
note = pameas.note

# CONSTANTS
SOURCE_OHM = 50.0
CYCLES = pameas.SETTLE_CYCLES
WAVE_CYCLES = 3
FREQ_TOL = 1e3                   # Hz, an AC or sp point must sit this close to a carrier
ZVS_C = 0.685                    # finite-feed class E: C = 0.685 / (omega R)
ZVS_POWER_RFC = 0.5768           # P = 0.5768 VDD^2 / R with an RF choke
ZVS_POWER_FEED = 1.365           # P = 1.365 VDD^2 / R with the finite feed of ZVS_C

COILS = ("lf", "lx", "lm", "ld", "lin", "lmid")
ELEMENTS = COILS + ("bond", "gnd", "m1_vth")
COIL_COLUMNS = {
    "lf": "i(l.xdut.xout.xlf.l1)",
    "lx": "i(l.xdut.xout.xlx.l1)",
    "lm": "i(l.xdut.xout.xlm.l1)",
    "ld": "i(l.xdut.xld.l1)",
    "lin": "i(l.xdut.xlin.l1)",
    "lmid": "i(l.xdut.xmid.xlmid.l1)",
}
DRAIN = "v(xdut.d)"
MID = "v(xdut.mid)"
GATE = "v(xdut.g1)"
DIE_GROUND = "v(vss)"
FEEDBACK = ("@r.xdut.xout.xrfb.rhead[i]", "@c.xdut.xout.xrfb.xc0.c0[i]")
ROUTING = "@c.xdut.xroute.cd[i]"
MID_ROUTING = "@c.xdut.xmid.cmid[i]"
DRIVER = "@r.xdut.xrd.rhead[i]"
DAMPING = ("@r.xdut.xrdamp1.rhead[i]", "@r.xdut.xrdamp2.rhead[i]", "@r.xdut.xrdamp3.rhead[i]")
BUDGET_COLUMNS = (pameas.STANDARD_COLUMNS
                  + ("v(rf_open)", "v(rfin)", "i(vrf)", "v(vdd)", DIE_GROUND, "i(lgnd)",
                     DRAIN, MID, GATE, ROUTING, MID_ROUTING, DRIVER)
                  + tuple(COIL_COLUMNS.values()) + FEEDBACK + DAMPING)
LOAD_COLUMNS = ("frequency", "v(load_d)", "i(vload_drive)", "i(l.xload.xlf.l1)")


# STAGES
@dataclass(frozen=True)
class Half:
    label: str
    drain: str
    mid: str
    gate: str
    ground: str
    drain_out: tuple      # (column, sign) of each current that leaves the drain outside the core
    mid_out: tuple        # the same at MID
    feedback: tuple       # currents from the drain into its drain-to-gate feedback

    def columns(self):
        return ((self.drain, self.mid, self.gate, self.ground)
                + tuple(column for column, _ in self.drain_out + self.mid_out) + self.feedback)


@dataclass(frozen=True)
class Input:
    label: str
    volts: str
    source: str           # current of the drive source, which flows into the pin when negative
    ground: str           # reference of the drive, "" for board ground
    coil: str


@dataclass(frozen=True)
class Stage:
    halves: tuple
    coils: dict           # coil name and the current through its series resistance
    lines: tuple          # (figure, coil names) of the coil lines, in budget order
    driver_coils: tuple
    driver_feeds: tuple   # currents from VDD into each driver feed resistor
    supply_coils: tuple   # coils whose l1 ends at VDD and carry core DC out of VDD
    bonds: tuple          # (figure, ((current, element), ...)) of the series resistors
    inputs: tuple
    elements: tuple

    def columns(self):
        names = list(pameas.STANDARD_COLUMNS) + ["v(vdd)", DIE_GROUND]
        for half in self.halves:
            names += half.columns()
        names += list(self.coils.values()) + list(self.driver_feeds) + list(DAMPING)
        for _, pairs in self.bonds:
            names += [column for column, _ in pairs]
        for source in self.inputs:
            names += [source.volts, source.source] + ([source.ground] if source.ground else [])
        return tuple(dict.fromkeys(names))


# Each coil's l1 starts at D or MID, so its current leaves the pin.
SINGLE_HALF = Half("", DRAIN, MID, GATE, DIE_GROUND,
                   ((COIL_COLUMNS["lf"], 1), (COIL_COLUMNS["lx"], 1), (ROUTING, 1),
                    (FEEDBACK[0], 1), (FEEDBACK[1], 1)),
                   ((COIL_COLUMNS["lmid"], 1), (MID_ROUTING, 1)), FEEDBACK)

SINGLE = Stage(
    halves=(SINGLE_HALF,),
    coils=COIL_COLUMNS,
    lines=(("budget_lf_mw", ("lf",)), ("budget_lx_mw", ("lx",)), ("budget_lm_mw", ("lm",)),
           ("budget_lmid_mw", ("lmid",)), ("budget_ld_mw", ("ld",))),
    driver_coils=("ld",),
    driver_feeds=(DRIVER,),
    supply_coils=("lf",),
    bonds=(("budget_bonds_mw", (("i(vpin)", "bond"), ("i(lgnd)", "gnd"))),),
    inputs=(Input("", "v(rfin)", "i(vrf)", "", "lin"),),
    elements=ELEMENTS,
)

# Differential IP. Half B's winding lpb runs from the tap to DB, the 2 f0 trap from DA to DB
# and the MID coil from MIDA to MIDB, so those currents enter half B's pins.
DIFF_COILS = {
    "lpa": "i(l.xdut.xout.xbal.lpa)",
    "lpb": "i(l.xdut.xout.xbal.lpb)",
    "ls": "i(l.xdut.xout.xbal.ls)",
    "lt": "i(l.xdut.xout.xlt.l1)",
    "ldm": "i(l.xdut.xout.xldm.l1)",
    "ltrap": "i(l.xdut.xout.xltrap.l1)",
    "lmid": "i(l.xdut.xmid.xlmid.l1)",
    "lda": "i(l.xdut.xlda.l1)",
    "ldb": "i(l.xdut.xldb.l1)",
    "lina": "i(l.xdut.xlina.l1)",
    "linb": "i(l.xdut.xlinb.l1)",
}


def diff_half(side, winding_sign):
    letter = side.lower()
    feedback = (f"@r.xdut.xout.xrfb{letter}.rhead[i]", f"@c.xdut.xout.xrfb{letter}.xc0.c0[i]")
    return Half(
        side, f"v(xdut.d{letter})", f"v(xdut.mid{letter})", f"v(xdut.g1{letter})",
        f"v(xdut.vss{letter})",
        ((DIFF_COILS[f"lp{letter}"], winding_sign), (f"@c.xdut.xout.xbal.cw{letter}[i]", 1),
         (DIFF_COILS["ldm"], winding_sign), (f"@c.xdut.xroute.cd{letter}[i]", 1))
        + tuple((column, 1) for column in feedback),
        ((DIFF_COILS["lmid"], winding_sign), (f"@c.xdut.xmid.cmid{letter}[i]", 1)),
        feedback)


DIFF = Stage(
    halves=(diff_half("A", 1), diff_half("B", -1)),
    coils=DIFF_COILS,
    lines=(("budget_balun_primary_mw", ("lpa", "lpb")), ("budget_balun_secondary_mw", ("ls",)),
           ("budget_lt_mw", ("lt",)), ("budget_ldm_mw", ("ldm",)),
           ("budget_ltrap_mw", ("ltrap",)), ("budget_lmid_mw", ("lmid",)),
           ("budget_ld_mw", ("lda", "ldb"))),
    driver_coils=("lda", "ldb"),
    driver_feeds=("@r.xdut.xrda.rhead[i]", "@r.xdut.xrdb.rhead[i]"),
    supply_coils=("lt",),
    bonds=(("budget_bonds_mw", (("i(vpin)", "bond"), ("i(lgnd)", "gnd"),
                                ("i(lrfgnd)", "rfgnd"))),
           ("budget_strap_mw", (("i(l.xdut.lvssa)", "strapa"), ("i(l.xdut.lvssb)", "strapb")))),
    inputs=(Input("A", "v(rfinp)", "i(vrfp)", DIE_GROUND, "lina"),
            Input("B", "v(rfinn)", "i(vrfn)", DIE_GROUND, "linb")),
    elements=("lpa", "lpb", "ls", "lt", "ldm", "ltrap", "lmid", "lda", "ldb", "lina", "linb",
              "bond", "gnd", "rfgnd", "strapa", "strapb", "m1_vth"),
)


def labelled(name, label, unit):
    return f"{name}_{label.lower()}_{unit}" if label else f"{name}_{unit}"


# READING
def read_elements(path, names=ELEMENTS):
    path = Path(path)
    text = pameas.read_text(path)

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: expected NAME VALUE, "
                               f"found {len(fields)} fields")
        name, field = fields
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {name} is {field}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    for name in names:
        if name != "m1_vth" and not values[name] > 0:
            raise MeasureError(f"{path.name}: resistance {name} is {values[name]:g} ohm")
    return values


def point_at(table, name, freq):
    frequency = table.real("frequency")
    index = int(np.argmin(np.abs(frequency - freq)))
    if abs(frequency[index] - freq) > FREQ_TOL:
        raise MeasureError(f"{table.path.name} has no point at {freq:.6e} Hz "
                           f"(nearest {frequency[index]:.6e} Hz)")
    return table.complex(name)[index]


# WAVEFORM ARITHMETIC
def fundamental(time, values, stop, freq, cycles, source=""):
    # complex amplitude X of values = Re(X exp(j omega t)) over whole cycles ending at stop
    start = stop - cycles / freq
    pameas.check_span(time, start, stop, source)
    points, samples = pameas.window_points(time, values, start, stop)
    phase = 2 * np.pi * freq * points
    return complex(2 / (stop - start) * np.trapezoid(samples * np.exp(-1j * phase), points))


def integral(time, values, start, stop):
    points, samples = pameas.window_points(time, values, start, stop)
    return float(np.trapezoid(samples, points))


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def reflection_db(impedance, reference=SOURCE_OHM):
    gamma = (impedance - reference) / (impedance + reference)
    magnitude = abs(gamma)
    if not magnitude > 0:
        raise MeasureError(f"input impedance {impedance:.4g} ohm is matched exactly, "
                           f"the return loss is unbounded")
    return 20 * math.log10(magnitude)


# SWITCH INTERVALS
def switch_cycles(time, gate, threshold, start, stop, source=""):
    # each cycle runs from one turn-on to the next, with its turn-off in between
    ons = crossings(time, gate, threshold, rising=True)
    offs = crossings(time, gate, threshold, rising=False)
    ons = ons[(ons >= start) & (ons <= stop)]
    cycles = []
    for first, last in zip(ons[:-1], ons[1:]):
        inside = offs[(offs > first) & (offs < last)]
        if inside.size != 1:
            raise MeasureError(f"{source}: the switch gate crosses {threshold:.4f} V "
                               f"{inside.size} times falling between the turn-ons at "
                               f"{pameas.ns(first)} and {pameas.ns(last)}")
        cycles.append((first, float(inside[0]), last))
    return cycles


def kcl(trace, terms):
    return sum(sign * trace[column] for column, sign in terms)


def switch_pair(trace, threshold, freq, cycles=CYCLES, half=SINGLE_HALF):
    time = trace["time"]
    source = f"{trace.source} half {half.label}" if half.label else trace.source
    ground = trace[half.ground]
    drain = trace[half.drain] - ground
    mid = trace[half.mid] - ground
    gate = trace[half.gate] - ground

    # Current into the core's D pin, by KCL on every element at D outside the core
    current = -kcl(trace, half.drain_out)

    # What leaves the core's MID pin into the MID network is the coil's loss, not the
    # switch pair's, so it is taken off.
    mid_out = kcl(trace, half.mid_out)
    power = drain * current - mid * mid_out

    stop = float(time[-1])
    start = stop - cycles / freq
    pameas.check_span(time, start, stop, source)
    found = switch_cycles(time, gate, threshold, start, stop, source)
    if len(found) < cycles - 1:
        raise MeasureError(f"{source}: {len(found)} switching cycles in the last {cycles} "
                           f"carrier cycles at a gate threshold of {threshold:.4f} V")

    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5
                                               * (current[1:] + current[:-1]))))
    records = []
    for turn_on, turn_off, next_on in found:
        level_off = float(np.interp(turn_off, time, drain))
        level_on = float(np.interp(next_on, time, drain))
        inside = (time > turn_off) & (time < next_on)
        peak_index = np.flatnonzero(inside)[np.argmax(drain[inside])]
        peak_time = float(time[peak_index])
        peak = float(drain[peak_index])
        charge_at = {moment: float(np.interp(moment, time, charge))
                     for moment in (turn_off, peak_time, next_on)}
        if not (peak > level_off and peak > level_on):
            raise MeasureError(f"{source}: the drain does not rise while the switch is off "
                               f"between {pameas.ns(turn_off)} and {pameas.ns(next_on)}")
        records.append({
            "span": next_on - turn_on,
            "on": integral(time, power, turn_on, turn_off),
            "off": integral(time, power, turn_off, next_on),
            "level_off": level_off,
            "level_on": level_on,
            "rise": (charge_at[peak_time] - charge_at[turn_off]) / (peak - level_off),
            "fall": (charge_at[peak_time] - charge_at[next_on]) / (peak - level_on),
        })

    def average(key):
        return float(np.mean([record[key] for record in records]))

    span = sum(record["span"] for record in records)
    off = sum(record["off"] for record in records)
    on = sum(record["on"] for record in records)
    first, last = found[0][0], found[-1][2]
    window = (time >= first) & (time <= last)
    return {
        "cycles": len(records),
        "total_w": (on + off) / span,
        "on_w": on / span,
        "off_w": off / span,
        "turnon_v": average("level_on"),
        "turnoff_v": average("level_off"),
        "rise_f": average("rise"),
        "fall_f": average("fall"),
        "peak_v": float(np.max(drain[window])),
        "min_v": float(np.min(drain[window])),
        "threshold_v": threshold,
    }


# BUDGET
def coil_loss(trace, column, resistance, start, stop):
    current = trace[column]
    return resistance * pameas.window_mean(trace["time"], current * current, start, stop,
                                           trace.source)


def input_match(trace, freq, cycles=CYCLES, drive=SINGLE.inputs[0]):
    time = trace["time"]
    stop = float(time[-1])
    current = -trace[drive.source]
    pin = trace[drive.volts] - (trace[drive.ground] if drive.ground else 0.0)
    volts = fundamental(time, pin, stop, freq, cycles, trace.source)
    amps = fundamental(time, current, stop, freq, cycles, trace.source)
    if abs(amps) == 0:
        raise MeasureError(f"{trace.source}: no carrier current into {drive.volts}")
    impedance = volts / amps
    delivered = pameas.window_mean(time, pin * current, stop - cycles / freq, stop,
                                   trace.source)
    return impedance, delivered


def drain_load(table, freq):
    # whole network and its series branch alone, the feed's current taken out
    volts = point_at(table, "v(load_d)", freq)
    amps = -point_at(table, "i(vload_drive)", freq)
    series = amps - point_at(table, "i(l.xload.xlf.l1)", freq)
    if abs(amps) == 0 or abs(series) == 0:
        raise MeasureError(f"{table.path.name}: no drive current at {freq:.6e} Hz")
    return volts / amps, volts / series


def budget(trace, elements, freq, pin, stage=SINGLE):
    time = trace["time"]
    source = trace.source
    stop = float(time[-1])
    start = stop - CYCLES / freq
    ground = trace[DIE_GROUND]
    supply = trace["v(vdd)"] - ground

    def mean(values):
        return pameas.window_mean(time, values, start, stop, source)

    def loss(pairs):
        return sum(coil_loss(trace, column, elements[name], start, stop)
                   for column, name in pairs)

    pout, drift = pameas.settled_pout(trace, freq)
    pdc = pameas.supply_power(trace, freq)
    load = mean(trace["v(rfout)"] ** 2) / pameas.LOAD_OHM
    switches = [switch_pair(trace, elements["m1_vth"], freq, half=half)
                for half in stage.halves]

    coils = {name: loss([(column, name)]) for name, column in stage.coils.items()}
    driver_supply = sum(mean(supply * trace[column]) for column in stage.driver_feeds)
    driver_coils = sum(coils[name] for name in stage.driver_coils)
    feedback = sum(mean((trace[half.drain] - trace[half.ground])
                        * sum(trace[column] for column in half.feedback))
                   for half in stage.halves)
    damping = mean(supply * sum(trace[column] for column in DAMPING))

    # The cores' VDD pin current is found from the means at the die supply node, where the
    # decoupling and damping carry no DC. The supply coils' l1 ends at VDD.
    core_current = (mean(trace["i(vpin)"])
                    - sum(mean(trace[column]) for column in stage.driver_feeds)
                    + sum(mean(trace[stage.coils[name]]) for name in stage.supply_coils))
    reference = mean((trace["v(vsup)"] - ground) * (-trace["i(vsup)"] - trace["i(vpin)"]))
    bias = mean(supply) * core_current + reference

    # The input coils carry only the carrier from the inputs, so their loss is left out of
    # the DC split.
    parts = [
        ("budget_pout_mw", pout),
        ("budget_harmonics_mw", load - pout),
        ("budget_switch_on_mw", sum(switch["on_w"] for switch in switches)),
        ("budget_switch_off_mw", sum(switch["off_w"] for switch in switches)),
    ]
    parts += [(figure, sum(coils[name] for name in names)) for figure, names in stage.lines]
    parts += [
        ("budget_driver_mw", driver_supply - driver_coils),
        ("budget_bias_mw", bias),
        ("budget_feedback_mw", feedback),
        ("budget_damping_mw", damping),
    ]
    parts += [(figure, loss(pairs)) for figure, pairs in stage.bonds]
    residual = pdc - sum(value for _, value in parts)

    note(f"settle drift {drift:+.4f} dB")
    for half, switch in zip(stage.halves, switches):
        name = f"switch pair {half.label}" if half.label else "switch pair"
        note(f"{name}: {switch['cycles']} switching cycles at a gate threshold of "
             f"{switch['threshold_v']:.4f} V, {switch['total_w'] * 1e3:.3f} mW into the D pin, "
             f"turn-on at {switch['turnon_v']:.4f} V, turn-off at {switch['turnoff_v']:.4f} V")

    figures = [("pdc_mw", pdc * 1e3)]
    figures += [(name, value * 1e3) for name, value in parts]
    figures += [
        ("budget_residual_mw", residual * 1e3),
        ("budget_residual_pct", 100 * residual / pdc),
        ("switch_pair_mw", sum(switch["total_w"] for switch in switches) * 1e3),
    ]
    if len(switches) > 1:
        figures += [(labelled("switch_pair", half.label, "mw"), switch["total_w"] * 1e3)
                    for half, switch in zip(stage.halves, switches)]
        figures += [(labelled("drain_turnon", half.label, "v"), switch["turnon_v"])
                    for half, switch in zip(stage.halves, switches)]

    inputs = []
    for drive in stage.inputs:
        impedance, delivered = input_match(trace, freq, drive=drive)
        inputs.append((drive, impedance, delivered, coils[drive.coil]))
        note(f"input {drive.volts}: {delivered * 1e3:.4f} mW delivered, {drive.coil} "
             f"{coils[drive.coil] * 1e3:.4f} mW of it")
    figures += [
        ("lin_mw", sum(item[3] for item in inputs) * 1e3),
        ("pin_delivered_mw", sum(item[2] for item in inputs) * 1e3),
        ("pout_dbm", pameas.to_dbm(pout)),
        ("pae_pct", pameas.pae_percent(pout, pin, pdc)),
    ]
    for drive, impedance, _, _ in inputs:
        figures += [
            (labelled("zin_real", drive.label, "ohm"), impedance.real),
            (labelled("zin_imag", drive.label, "ohm"), impedance.imag),
            (labelled("s11_drive", drive.label, "db"), reflection_db(impedance)),
        ]
    return figures, switches


def class_e(switch, resistance, freq, supply):
    omega = 2 * np.pi * freq
    if not resistance > 0:
        raise MeasureError(f"the drain load has a real part of {resistance:.4g} ohm")
    capacitance = switch["rise_f"]
    for name in ("rise_f", "fall_f"):
        if not switch[name] > 0:
            raise MeasureError(f"the drain capacitance of the {name[:4]} came out as "
                               f"{switch[name]:.4g} F")
    zvs_load = ZVS_C / (omega * capacitance)
    dumped = 0.5 * switch["turnon_v"] ** 2 * freq
    return [
        ("drain_peak_v", switch["peak_v"]),
        ("drain_min_v", switch["min_v"]),
        ("drain_turnon_v", switch["turnon_v"]),
        ("drain_turnoff_v", switch["turnoff_v"]),
        ("gate_threshold_v", switch["threshold_v"]),
        ("c_off_pf", capacitance * 1e12),
        ("c_peak_pf", switch["fall_f"] * 1e12),
        ("switch_turnon_calc_mw", dumped * capacitance * 1e3),
        ("switch_turnon_peak_calc_mw", dumped * switch["fall_f"] * 1e3),
        ("c_zvs_max_pf", ZVS_C / (omega * resistance) * 1e12),
        ("r_zvs_ohm", zvs_load),
        ("pout_zvs_rfc_mw", ZVS_POWER_RFC * supply ** 2 / zvs_load * 1e3),
        ("pout_zvs_feed_mw", ZVS_POWER_FEED * supply ** 2 / zvs_load * 1e3),
    ]


def write_waveforms(trace, freq, path, cycles=WAVE_CYCLES):
    time = trace["time"]
    stop = float(time[-1])
    start = stop - cycles / freq
    pameas.check_span(time, start, stop, trace.source)
    keep = time >= start
    ground = trace[DIE_GROUND][keep]
    columns = {
        "time": time[keep] - start,
        "drain": trace[DRAIN][keep] - ground,
        "mid": trace[MID][keep] - ground,
        "gate": trace[GATE][keep] - ground,
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def measure_budget(args, folder):
    trace = pameas.load_transient(folder / "budget.dat", BUDGET_COLUMNS)
    elements = read_elements(folder / "elements.txt")
    load = pameas.read_table(folder / "load.dat")
    for name in LOAD_COLUMNS[1:]:
        load.complex(name)

    figures, switches = budget(trace, elements, args.freq, args.pin_mw * 1e-3)
    network, series = drain_load(load, args.freq)
    figures += [("r_drain_ohm", network.real), ("x_drain_ohm", network.imag),
                ("r_series_ohm", series.real), ("x_series_ohm", series.imag)]
    figures += class_e(switches[0], series.real, args.freq, args.supply)
    write_waveforms(trace, args.freq, folder / "waveforms.dat")
    return figures


def measure_budget_diff(args, folder):
    trace = pameas.load_transient(folder / "diff_budget.dat", DIFF.columns())
    elements = read_elements(folder / "elements.txt", DIFF.elements)
    figures, _ = budget(trace, elements, args.freq, args.pin_mw * 1e-3, DIFF)
    return figures


def measure_s11(args, folder):
    table = pameas.read_table(folder / "s11.dat")
    figures = []
    for freq in args.freqs:
        gamma = point_at(table, "S_1_1", freq)
        if abs(gamma) == 0:
            raise MeasureError(f"S11 is exactly 0 at {freq:.6e} Hz")
        figures.append((f"s11_{pameas.frequency_tag(freq)}_db", 20 * math.log10(abs(gamma))))
    return figures


MEASURES = {"budget": measure_budget, "budget-diff": measure_budget_diff, "s11": measure_s11}


# COMMAND LINE
def parse_args(argv):
    parser = argparse.ArgumentParser(prog="datasheet_meas.py",
                                     description="Measure a datasheet bench run.")
    shared = argparse.ArgumentParser(add_help=False)
    shared.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    benches = parser.add_subparsers(dest="bench", required=True)

    budget_parser = benches.add_parser("budget", parents=[shared],
                                       help="loss budget, input match and drain waveforms")
    budget_parser.add_argument("--freq", type=pameas.positive_float, required=True)
    budget_parser.add_argument("--pin-mw", type=pameas.positive_float, default=1.0)
    budget_parser.add_argument("--supply", type=pameas.positive_float, default=1.7,
                               help="supply of the zero-voltage class-E estimate")

    diff = benches.add_parser("budget-diff", parents=[shared],
                              help="loss budget of the differential IP")
    diff.add_argument("--freq", type=pameas.positive_float, required=True)
    diff.add_argument("--pin-mw", type=pameas.positive_float, default=2.0,
                      help="input power of both sides together")

    s11 = benches.add_parser("s11", parents=[shared], help="quiescent input reflection")
    s11.add_argument("--freqs", type=pameas.float_list, required=True)
    return parser.parse_args(argv)


def main(argv=None):
    return pameas.run_bench("datasheet_meas", MEASURES, parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
