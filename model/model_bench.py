#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pameas  # noqa: E402
import spicejobs  # noqa: E402
from pameas import MeasureError  # noqa: E402
from level_bench import STOPS as LEVEL_STOPS  # noqa: E402

# CONSTANTS
SAMPLES = 32                  # samples of one period, as pa_model.sv has them
SUPPLIES = (1.7, 1.8, 1.9)    # M2 tables, as switch_m2.sp runs them
DRIVE_FREQ = 2.44e9           # drive_tran.sp
RELEASE = 20e-9               # drive_tran.sp
BAND = (2.405e9, 2.44e9, 2.48e9)
LOW_SUPPLY = 1.7
CROSS_TOLERANCE = 0.05        # share of the D to MID capacitance that marks M2 off
GRID_TOLERANCE = 1e-6         # share of a step
PASSIVE_TOLERANCE = 1e-6      # negative conductance allowed, as a share of the admittance
OPEN_SIEMENS = 1e-12          # a DC conductance within ngspice's gmin of zero is an open
# the block decks of code 11, as jobs that run side by side, each in its own folder
MAIN_JOBS = (("m1", ("switch_m1",)), ("m2", ("switch_m2",)),
             ("ac", ("core_ac", "network_ac", "network_mid_ac", "drive_ac")),
             ("drive", ("drive_tran",)))
CODES = ("11", "10", "01", "00")   # power codes, full power first
CODE_DECKS = ("switch_m2", "drive_tran")
STOPS = {code: f"{stop * 1e9:g}n" for code, stop in LEVEL_STOPS.items()}   # drive_tran.sp
# Under HSPICE compatibility ngspice solves every point of a dc sweep as a new operating point
# from scratch, mostly by gmin stepping. The sweep decks read their circuit's operating point
# as nodesets, so that each point starts near its solution.
SWEEP_DECKS = ("switch_m1", "switch_m2")
LOGS = {"core_ac": "core_caps.txt", "network_ac": "feed.txt", "network_mid_ac": "mid_dc.txt"}
NODESETS = "nodeset.spice"
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
"""


# RUNNING
def gather(folders, target):
    """Copy what the main jobs wrote (.dat and .txt) into the bench folder, where the model's
    parameters are collected. A name written by two jobs stops the bench."""
    seen = {}
    for folder in folders:
        for path in sorted(folder.glob("*")):
            if path.suffix not in (".dat", ".txt"):
                continue
            if path.name in seen:
                raise MeasureError(f"{path.name} was written in {seen[path.name]} and in {folder}")
            seen[path.name] = folder
            (target / path.name).write_bytes(path.read_bytes())
    if not seen:
        raise MeasureError(f"the block decks wrote nothing in {', '.join(map(str, folders))}")


def codes_run(corner, compare_at, codes_at=None):
    """The codes whose block runs are made at this corner: all four where the low codes are
    asked for (by default the compare corner, or 'all'), code 11 alone elsewhere."""
    wanted = codes_at or compare_at
    return CODES if wanted in ("all", corner) else CODES[:1]


def run_jobs(jobs, env, workers=None):
    """Run each job, a list of decks in its own folder, one after another within the job and
    the jobs side by side (at most workers at a time), one ngspice thread each."""
    def run_job(decks, folder, code):
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        for name in decks:
            run_ngspice(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code)

    spicejobs.side_by_side(run_job, jobs, workers)


def write_deck(name, folder, header, netlist, code=CODES[0]):
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": str(ROOT),
              "$MODE1": code[0], "$MODE0": code[1], "$STOP": STOPS[code]}
    return spicejobs.fill(ROOT / "model" / f"{name}.sp", tokens, folder / f"{name}.sp")


def write_nodesets(deck):
    """The operating point of a sweep deck's circuit, at its sources' own values, as the
    nodesets that the deck includes."""
    (deck.parent / NODESETS).write_text("* none before the operating point\n")
    point = deck.with_name(f"{deck.stem}_op.sp")
    control = f".control\nop\nwrnodev {point.stem}.ic\n.endc"
    text, found = re.subn(r"(?ms)^\.control\b.*?^\.endc\b", lambda match: control,
                          deck.read_text())
    if found != 1:
        raise MeasureError(f"{deck.name} has {found} control sections, expected one")
    point.write_text(text)
    spicejobs.run_deck(point)
    lines = [line for line in pameas.read_text(point.with_suffix(".ic")).splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise MeasureError(f"the operating point of {deck.name} wrote no node voltage")
    (deck.parent / NODESETS).write_text("".join(".nodeset " + line[4:] + "\n" for line in lines))


def run_ngspice(name, folder, header, netlist, code=CODES[0]):
    deck = write_deck(name, folder, header, netlist, code)
    if name in SWEEP_DECKS:
        write_nodesets(deck)
    return spicejobs.run_deck(deck)


# READING
def read_logs(folder):
    return {deck: pameas.read_text(Path(folder) / name) for deck, name in LOGS.items()}


def read_columns(path, width):
    path = Path(path)
    lines = [line.split() for line in pameas.read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number} holds a value that is not finite")
        rows.append(row)
    return np.array(rows)


def uniform_grid(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{what} has fewer than two points")
    steps = np.diff(values)
    step = steps[0]
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError(f"{what} is not a rising uniform grid")
    return (values.size, float(values[0]), float(step))


def sweep_table(data, inner_column, outer_column, value_column, what):
    # ngspice writes a nested sweep with the inner source running fastest
    inner = data[:, inner_column]
    outer = data[:, outer_column]
    count = np.flatnonzero(np.diff(inner) < 0)
    width = int(count[0]) + 1 if count.size else inner.size
    if inner.size % width:
        raise MeasureError(f"{what}: {inner.size} points do not fill rows of {width}")
    inner_grid = uniform_grid(inner[:width], f"{what} inner sweep")
    outer_grid = uniform_grid(outer[::width], f"{what} outer sweep")
    rows = inner.size // width
    if not np.allclose(inner.reshape(rows, width), inner[:width], atol=1e-9):
        raise MeasureError(f"{what}: the inner sweep differs between rows")
    return inner_grid, outer_grid, data[:, value_column]


def echo_lines(log, key, width, least=2):
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            if len(fields) != width + 1:
                raise MeasureError(f"garbled '{key}' line: {line.strip()}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise MeasureError(f"garbled '{key}' line: {line.strip()}") from None
    if len(rows) < least:
        raise MeasureError(f"fewer than {least} '{key}' lines in the log")
    return np.array(rows)


# PARAMETERS
def capacitance_tables(log):
    drain = echo_lines(log, "drain", 3)
    mid = echo_lines(log, "mid", 2)
    high = drain[drain[:, 0] >= 2.0, 2]
    if high.size == 0:
        raise MeasureError("no drain bias at or above 2 V for the D to MID capacitance")
    cross = statistics.median(high)
    if not cross > 0:
        raise MeasureError(f"D to MID capacitance is {cross:g} F")
    # Below the bias where M2 turns on, the drain reading holds M2's channel, so the
    # lowest clean value is carried down to 0 V.
    off = np.abs(drain[:, 2] - cross) <= CROSS_TOLERANCE * cross
    if not off[-1]:
        raise MeasureError("M2 is not off at the highest drain bias")
    first = int(np.flatnonzero(~off)[-1]) + 1 if np.any(~off) else 0
    to_ground = drain[:, 1] - cross
    to_ground[:first] = to_ground[first]
    mid_ground = mid[:, 1] - cross
    if np.any(to_ground <= 0) or np.any(mid_ground <= 0):
        raise MeasureError("a capacitance to ground came out negative")
    return (drain[:, 0], to_ground), (mid[:, 0], mid_ground), cross


def drive_parameters(folder, gate="v(xdut.g1)", outputs=("@l.xdut.xout.xlf.l1[i]",),
                     drivers=("@l.xdut.xld.l1[i]",)):
    """Gate wave, supply split, wake-up and power-down current of a drive run. The output
    coils feed the output stages and the driver coils the drivers."""
    columns = ("v(rfout)", "v(vsup)", "i(vsup)", "i(vpin)", gate) + tuple(outputs) + tuple(drivers)
    trace = pameas.load_transient(folder / "drive_tran.dat", columns)
    pout, _ = pameas.settled_pout(trace, DRIVE_FREQ)
    time = trace["time"]
    stop = time[-1]
    period = 1.0 / DRIVE_FREQ
    window = (stop - pameas.SETTLE_CYCLES * period, stop)

    def mean(name, sign=1.0):
        return sign * pameas.window_mean(time, trace[name], *window, trace.source)

    # The inner coils run from D and DRV towards the supply, so the supply currents are negative.
    i_out = sum(mean(name, -1.0) for name in outputs)
    i_drv = sum(mean(name, -1.0) for name in drivers)
    i_total = mean("i(vsup)", -1.0)
    i_bias = i_total - i_out - i_drv
    if not (i_out > 0 and i_drv > 0 and i_bias > 0):
        raise MeasureError(f"supply split is not positive: output {i_out:g} A, driver "
                           f"{i_drv:g} A, bias {i_bias:g} A")
    wake = pameas.wake_time(trace, DRIVE_FREQ, RELEASE, pameas.to_dbm(pout))
    i_pd, _, _ = pameas.powerdown_current(trace, DRIVE_FREQ, RELEASE)
    phases = stop - period + np.arange(SAMPLES) * period / SAMPLES
    wave = np.interp(phases, time, trace[gate])
    return {"i_out": i_out, "i_drv": i_drv, "i_bias": i_bias, "wake_ns": wake * 1e9,
            "i_pd": i_pd, "g1": wave, "pout_dbm": pameas.to_dbm(pout)}


def m2_tables(folder):
    blocks = []
    for supply in SUPPLIES:
        tag = f"{supply:.1f}".replace(".", "v")
        m2 = read_columns(folder / f"switch_m2_{tag}.dat", 3)
        drain, mid2, i2 = sweep_table(m2, 0, 2, 1, f"M2 table at {supply} V")
        if blocks and (drain, mid2) != blocks[0][:2]:
            raise MeasureError("M2 tables at the three supplies have different grids")
        blocks.append((drain, mid2, i2))
    return blocks[0][0], blocks[0][1], np.concatenate([block[2] for block in blocks])


def collect_code(params, folder, code):
    """Add a low code's M2 table, gate wave and currents, run in its own folder."""
    drain, mid2, i2 = m2_tables(folder)
    if (drain, mid2) != (params["grid"]["drain"], params["grid"]["mid2"]):
        raise MeasureError(f"the M2 table of code {code} has other grids than code 11's")
    drive = drive_parameters(folder)
    params["array"][f"i2_{code}"] = i2
    params["array"][f"g1_{code}"] = drive["g1"]
    params["scalar"][f"i_drv_{code}"] = drive["i_drv"]
    params["scalar"][f"i_bias_{code}"] = drive["i_bias"]
    return drive


def new_params():
    return {"scalar": {}, "grid": {}, "array": {}}


def core_tables(params, folder, logs):
    """M1 and M2 tables, their temperature curves and the core's capacitances."""
    m1 = read_columns(folder / "switch_m1.dat", 3)
    mid1, vg1, i1 = sweep_table(m1, 0, 2, 1, "M1 table")
    params["grid"].update(vg1=vg1, mid1=mid1)
    params["array"]["i1"] = i1

    drain, mid2, i2 = m2_tables(folder)
    params["grid"].update(drain=drain, mid2=mid2, supply=uniform_grid(SUPPLIES, "supplies"))
    params["array"]["i2"] = i2

    temps = []
    for name, key in (("switch_m1_temp.dat", "ion1"), ("switch_m2_temp.dat", "ion2")):
        data = read_columns(folder / name, 2)
        if np.any(data[:, 1] <= 0):
            raise MeasureError(f"{name}: on current is not positive")
        temps.append(uniform_grid(data[:, 0], name))
        params["array"][key] = data[:, 1]
    if temps[0] != temps[1]:
        raise MeasureError("the two temperature sweeps differ")
    params["grid"]["temp"] = temps[0]

    (vdrain, cdrain), (vmid, cmid), cross = capacitance_tables(logs["core_ac"])
    params["grid"].update(vdrain=uniform_grid(vdrain, "drain bias"),
                          vmid=uniform_grid(vmid, "MID bias"))
    params["array"].update(cdrain=cdrain, cmid=cmid)
    params["scalar"]["ccross"] = cross
    params["grid"]["vgate"], params["array"]["cgate"] = gate_table(logs["core_ac"])



def gate_table(log):
    """The switch gate's capacitance to MID against the gate bias, from core_ac's readings."""
    gate = echo_lines(log, "gate", 2)
    if np.any(gate[:, 1] <= 0):
        raise MeasureError("the switch gate to MID capacitance is not positive")
    return uniform_grid(gate[:, 0], "switch gate bias"), gate[:, 1]


def network_run(folder, name, suffix=""):
    """Admittance into the network and transfer to RFOUT of one AC run, under the model's
    names with the suffix (the drain run as ydd and hd, the gate run as ydg and hg)."""
    tag = f"_{suffix}" if suffix else ""
    data = read_columns(folder / f"network_{name}{tag}.dat", 5)
    key = "d" if name == "drain" else "g"
    arrays = {f"yd{key}{tag}_re": -data[:, 1], f"yd{key}{tag}_im": -data[:, 2],
              f"h{key}{tag}_re": data[:, 3], f"h{key}{tag}_im": data[:, 4]}
    return data[:, 0], arrays


def network_tables(params, folder, log, suffixes=("",)):
    """Every AC run of the network on one frequency grid, and the feed resistance."""
    grid = None
    for suffix in suffixes:
        for name in ("drain", "gate"):
            freq, arrays = network_run(folder, name, suffix)
            if grid is None:
                grid = freq
            elif not np.array_equal(grid, freq):
                raise MeasureError("the network sweeps differ in frequency")
            params["array"].update(arrays)
    params["grid"]["freq"] = uniform_grid(grid, "network frequencies")
    feeds = echo_lines(log, "feed_ohm", 1, least=1)
    if len(feeds) != 1:
        raise MeasureError("the network deck printed more than one feed resistance")
    feed = feeds[0, 0]
    if not feed > 0:
        raise MeasureError(f"feed resistance is {feed:g} ohm")
    params["scalar"]["feed_ohm"] = feed


def mid_tables(params, folder, log, suffixes=("",)):
    """Admittance of the MID network from MID to ground on the drain network's grid, under
    the model's names with the suffix, and its conductance at DC."""
    for suffix in suffixes:
        tag = f"_{suffix}" if suffix else ""
        data = read_columns(folder / f"network_mid{tag}.dat", 3)
        grid = uniform_grid(data[:, 0], "MID network frequencies")
        count, start, step = params["grid"]["freq"]
        if grid[0] != count or not (math.isclose(grid[1], start, rel_tol=1e-9)
                                    and math.isclose(grid[2], step, rel_tol=1e-9)):
            raise MeasureError("the MID network sweep differs in frequency from the drain's")
        # ngspice's source current flows from MID into the source, so the network takes -i
        admittance = -data[:, 1] - 1j * data[:, 2]
        if np.any(admittance.real < -PASSIVE_TOLERANCE * np.abs(admittance)):
            raise MeasureError(f"the MID network{tag} has a negative conductance, so it is not "
                               "passive or its current has the wrong sign")
        params["array"][f"ymid{tag}_re"] = admittance.real
        params["array"][f"ymid{tag}_im"] = admittance.imag

    readings = echo_lines(log, "mid_dc_siemens", 1, least=1)
    if len(readings) != 1:
        raise MeasureError("the MID network deck printed more than one DC conductance")
    conductance = readings[0, 0]
    if conductance < -OPEN_SIEMENS:
        raise MeasureError(f"the MID network's DC conductance is {conductance:g} S")
    params["scalar"]["gmid_dc"] = max(conductance, 0.0)


def drive_tables(params, folder, vdd, temp, **columns):
    """Drive gain over the band and the drive run's gate wave and currents."""
    band = read_columns(folder / "drive_ac.dat", 3)
    params["grid"]["band"] = uniform_grid(band[:, 0], "drive band")
    params["array"]["gain"] = np.hypot(band[:, 1], band[:, 2])

    drive = drive_parameters(folder, **columns)
    params["array"]["g1"] = drive["g1"]
    params["scalar"].update(drive_freq=DRIVE_FREQ, vdd_run=vdd, temp_run=temp,
                            i_drv=drive["i_drv"], i_bias=drive["i_bias"], i_pd=drive["i_pd"],
                            wake_ns=drive["wake_ns"])
    return drive


def collect(folder, logs, vdd, temp):
    params = new_params()
    core_tables(params, folder, logs)
    network_tables(params, folder, logs["network_ac"])
    mid_tables(params, folder, logs["network_mid_ac"])
    drive = drive_tables(params, folder, vdd, temp)
    return params, drive


def write_params(path, params):
    lines = ["pipcasc_model"]
    for name, value in params["scalar"].items():
        lines.append(f"scalar {name} {value:.9e}")
    for name, (count, start, step) in params["grid"].items():
        lines.append(f"grid {name} {count} {start:.9e} {step:.9e}")
    for name, values in params["array"].items():
        lines.append(f"array {name} {len(values)}")
        values = list(values)
        for index in range(0, len(values), 6):
            lines.append(" ".join(f"{value:.9e}" for value in values[index:index + 6]))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL
def run_model(folder, points):
    # the model prints each point as %g, so points are written and matched at 6 digits
    def rounded(point):
        return tuple(float(f"{value:.6g}") for value in point[:3]) + (point[3],)

    (folder / "points.txt").write_text("".join(" ".join(f"{value:.6g}" for value in point[:3])
                                               + f" {point[3]}\n" for point in points))
    binary = folder.resolve() / "pa_model.vvp"
    sources = [str(ROOT / "model" / "pa_model.sv"), str(ROOT / "model" / "model_run.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), "+points=points.txt"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"the model failed (see {folder / 'model.log'})")
    results = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 17 or fields[4] not in CODES:
            raise MeasureError(f"garbled model line: {line}")
        key = tuple(float(value) for value in fields[1:4]) + (fields[4],)
        values = dict(zip(fields[5::2], (float(value) for value in fields[6::2])))
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasureError(f"model line holds a value that is not finite: {line}")
        results[key] = values
    missing = [point for point in points if rounded(point) not in results]
    if missing:
        raise MeasureError(f"the model printed no line for {missing[0]}")
    return {point: results[rounded(point)] for point in points}


def transistor_band(folder, name="band_{tag}.dat"):
    """Settled Pout of each band run, the file of each named by its frequency tag."""
    pout = {}
    for freq in BAND:
        tag = pameas.frequency_tag(freq)
        trace = pameas.load_transient(folder / name.format(tag=tag), pameas.STANDARD_COLUMNS)
        watts, _ = pameas.settled_pout(trace, freq)
        pout[freq] = pameas.to_dbm(watts)
    return pout


def worst_error(model, transistor):
    if set(model) != set(transistor):
        raise MeasureError("model and transistor runs cover different points")
    return max(abs(model[key] - transistor[key]) for key in model)


# MAIN
def environment():
    return spicejobs.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="pipcasc model bench")
    parser.add_argument("--compare-at", default="tt",
                        help="corner at which the model is compared with the whole stage")
    parser.add_argument("--codes-at", default=None,
                        help="corner at which the low codes are run, or 'all'; default the "
                             "compare corner")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
        (folder / ".spiceinit").write_text(SPICEINIT)

        compare = env["SIGNOFF_CORNER"] == args.compare_at
        codes = codes_run(env["SIGNOFF_CORNER"], args.compare_at, args.codes_at)
        code_folders = {code: folder / f"code_{code}" for code in codes[1:]}
        band_folder = folder / "band"
        main_folders = [folder / name for name, _ in MAIN_JOBS]
        # a folder used before starts without its readings, which core_ac appends to
        for path in main_folders:
            for name in LOGS.values():
                (path / name).unlink(missing_ok=True)
        jobs = [(decks, folder / name, CODES[0]) for name, decks in MAIN_JOBS]
        jobs += [(CODE_DECKS, code_folders[code], code) for code in codes[1:]]
        if compare:
            jobs.append((("band_tran",), band_folder, CODES[0]))
        run_jobs(jobs, env)
        gather(main_folders, folder)

        logs = read_logs(folder)
        params, drive = collect(folder, logs, vdd, temp)
        transistor_codes = {CODES[0]: drive["pout_dbm"]}
        for code in codes[1:]:
            transistor_codes[code] = collect_code(params, code_folders[code], code)["pout_dbm"]
        write_params(folder / "pa_model.params", params)

        supplies = sorted({LOW_SUPPLY, vdd})
        points = [(supply, temp, freq, CODES[0]) for supply in supplies for freq in BAND]
        points += [(vdd, temp, DRIVE_FREQ, code) for code in codes[1:]]
        results = run_model(folder, points)

        figures = []
        at = {supply: {freq: results[(supply, temp, freq, CODES[0])] for freq in BAND}
              for supply in supplies}
        figures.append(("model_pout_1v7_dbm", min(r["pout_dbm"] for r in at[LOW_SUPPLY].values())))
        figures.append(("model_pout_dbm", min(r["pout_dbm"] for r in at[vdd].values())))
        figures.append(("model_pae_pct", min(r["pae_pct"] for s in supplies for r in at[s].values())))
        figures.append(("model_pdc_mw", at[vdd][DRIVE_FREQ]["pdc_mw"]))
        figures.append(("model_harmonic_max_dbc",
                        max(max(r["h2_dbc"], r["h3_dbc"]) for r in at[vdd].values())))
        figures.append(("model_wake_ns", at[vdd][DRIVE_FREQ]["wake_ns"]))
        figures.append(("drive_wake_ns", drive["wake_ns"]))
        for freq in BAND:
            figures.append((f"model_pout_{pameas.frequency_tag(freq)}_dbm", at[vdd][freq]["pout_dbm"]))

        # each code at 2.44 GHz against the drive run of the same code on transistors
        if len(codes) > 1:
            model_codes = {code: results[(vdd, temp, DRIVE_FREQ, code)]["pout_dbm"]
                           for code in codes}
            for code in codes:
                figures.append((f"model_pout_code_{code}_dbm", model_codes[code]))
                figures.append((f"model_pdc_code_{code}_mw",
                                results[(vdd, temp, DRIVE_FREQ, code)]["pdc_mw"]))
                figures.append((f"tran_pout_code_{code}_dbm", transistor_codes[code]))
            figures.append(("code_error_db", worst_error(model_codes, transistor_codes)))

        if compare:
            transistor = transistor_band(band_folder)
            model = {freq: at[vdd][freq]["pout_dbm"] for freq in BAND}
            for freq in BAND:
                figures.append((f"tran_pout_{pameas.frequency_tag(freq)}_dbm", transistor[freq]))
            figures.append(("pout_error_db", worst_error(model, transistor)))
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(pameas.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
