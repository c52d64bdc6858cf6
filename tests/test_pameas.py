import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from runfiles import CASES, ROOT, load_script, write_dat

SCRIPT = ROOT / "benches/pameas.py"
pameas = load_script(SCRIPT, "pameas")

CARRIER = 2.44e9
BAND = (2.405e9, 2.44e9, 2.48e9)
RELEASE = 20e-9
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


# SIGNALS
def uniform_time(stop, step=5e-12):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def ragged_time(stop, seed=7):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 8e-12, int(stop / 1e-12)))))
    time = time[time <= stop]
    repeats = rng.choice(len(time), 25, replace=False)
    return np.sort(np.concatenate((time, time[repeats])))


def carrier(time, amplitude=1.0, freq=CARRIER, harmonics=(), start=0.0):
    phase = 2 * np.pi * freq * (time - start)
    volts = amplitude * np.sin(phase + 0.4)
    for order, level in harmonics:
        volts = volts + level * np.cos(order * phase + 1.1)
    return np.where(time >= start, volts, 0.0)


def standard_run(time, rfout, vsup=1.8, isup=-0.02, ipin=1e-5):
    shape = np.shape(time)
    return {
        "time": time,
        "v(rfout)": rfout,
        "v(vsup)": np.broadcast_to(vsup, shape),
        "i(vsup)": np.broadcast_to(isup, shape),
        "i(vpin)": np.broadcast_to(ipin, shape),
    }


def pulse(time, center, height, width=0.2e-9):
    return height * np.exp(-(((time - center) / width) ** 2))


# RUNNING
def measure(capsys, *argv):
    code = pameas.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_figures(out):
    figures = {}
    for line in out.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def expect_figures(capsys, *argv):
    code, out, err = measure(capsys, *argv)
    assert code == 0, err
    return parse_figures(out), err


def expect_failure(capsys, *argv):
    code, out, err = measure(capsys, *argv)
    assert code != 0
    assert out == ""
    assert "error" in err
    return err


def run_ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def dbm_of_amplitude(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


# READING AND GARBLED INPUT
GARBLED = [
    ("empty.dat", "is empty"),
    ("header_only.dat", "header but no data rows"),
    ("no_header.dat", "no header line"),
    ("non_numeric_row.dat", "line 3: 'abc' in column i(vpin) is not a number"),
    ("nan_value.dat", "line 3: column v(rfout) is nan"),
    ("inf_value.dat", "line 3: column v(vsup) is inf"),
    ("decreasing_time.dat", "line 4: time goes back"),
    ("short_row.dat", "line 3: 4 fields, header has 5"),
    ("missing_column.dat", "has no column i(vpin)"),
    ("too_short_run.dat", "outside the run"),
]


@pytest.mark.parametrize("case, message", GARBLED, ids=[case for case, _ in GARBLED])
def test_garbled_func_file_is_refused(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "func.dat")
    err = expect_failure(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                         "--release", RELEASE)
    assert message in err


def test_missing_data_file_is_refused(tmp_path, capsys):
    err = expect_failure(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    assert "cannot read" in err and "pdc.dat" in err


def test_repeated_time_points_are_dropped(tmp_path):
    time = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12, 3e-12, 4e-12])
    write_dat(tmp_path / "run.dat", standard_run(time, np.arange(7.0)))
    trace = pameas.load_transient(tmp_path / "run.dat", pameas.STANDARD_COLUMNS)
    assert np.all(np.diff(trace["time"]) > 0)
    assert list(trace["v(rfout)"]) == [0.0, 1.0, 3.0, 4.0, 6.0]


def test_adjacent_columns_of_one_name_read_as_complex(tmp_path):
    values = np.array([1 + 2j, 3 - 4j])
    write_dat(tmp_path / "s.dat", {"frequency": np.array([1e9, 2e9]), "S_1_1": values})
    table = pameas.read_table(tmp_path / "s.dat")
    assert np.array_equal(table.complex("S_1_1"), values)


# RUN FOLDER AND OUTPUT FORMAT
def pdc_run(folder, time=None, **supply):
    time = uniform_time(40e-9) if time is None else time
    write_dat(folder / "pdc.dat", standard_run(time, carrier(time), **supply))


def test_run_folder_from_signoff_dir_and_dir_override(tmp_path, capsys, monkeypatch):
    good = tmp_path / "good"
    empty = tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    pdc_run(good)

    monkeypatch.setenv("SIGNOFF_DIR", str(good))
    figures, _ = expect_figures(capsys, "pdc", "--freq", CARRIER)
    assert figures["pdc_mw"] == pytest.approx(36.0, abs=0.01)

    monkeypatch.setenv("SIGNOFF_DIR", str(empty))
    expect_failure(capsys, "pdc", "--freq", CARRIER)
    expect_figures(capsys, "pdc", "--dir", good, "--freq", CARRIER)
    expect_figures(capsys, "--dir", good, "pdc", "--freq", CARRIER)


def test_missing_run_folder_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    err = expect_failure(capsys, "stab")
    assert "SIGNOFF_DIR" in err


def test_command_line_prints_figures_or_fails_with_empty_stdout(tmp_path):
    pdc_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, str(SCRIPT), "pdc", "--freq", "2.44e9"]
    good = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert set(parse_figures(good.stdout)) == {"pdc_mw", "pout_dbm"}

    shutil.copy(CASES / "nan_value.dat", tmp_path / "pdc.dat")
    bad = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "nan" in bad.stderr


def test_figure_format_is_plain_float_and_refuses_non_finite():
    assert pameas.format_figure("pout_dbm", 11.2340001) == "pout_dbm = 11.234"
    assert pameas.format_figure("k_min", 1e6) == "k_min = 1000000.0"
    assert pameas.format_figure("pd_ua", 1.5e-5) == "pd_ua = 0.000015"
    with pytest.raises(pameas.MeasureError):
        pameas.format_figure("pout_dbm", float("nan"))


# HARMONIC POWER
def test_one_volt_sine_is_10_dbm_on_uniform_grid():
    time = uniform_time(10e-9)
    for amplitude in (1.0, 2.0):
        watts = pameas.harmonic_power(time, carrier(time, amplitude), time[-1], CARRIER, 10)
        assert pameas.to_dbm(watts) == pytest.approx(dbm_of_amplitude(amplitude), abs=0.01)
    assert dbm_of_amplitude(1.0) == pytest.approx(10.0, abs=1e-12)


def test_one_volt_sine_is_10_dbm_on_ragged_grid_with_harmonics():
    time = np.unique(ragged_time(10e-9))
    volts = carrier(time, 1.0, harmonics=[(2, 0.3), (3, 0.2), (5, 0.1)])
    watts = pameas.harmonic_power(time, volts, time[-1], CARRIER, 10)
    assert pameas.to_dbm(watts) == pytest.approx(10.0, abs=0.01)


def test_harmonic_levels_in_dbc_match_their_amplitudes():
    time = uniform_time(10e-9)
    volts = carrier(time, 1.0, harmonics=[(2, 0.1), (3, 0.03)])
    fundamental = pameas.harmonic_power(time, volts, time[-1], CARRIER, 10)
    second = pameas.harmonic_power(time, volts, time[-1], CARRIER, 10, order=2)
    third = pameas.harmonic_power(time, volts, time[-1], CARRIER, 10, order=3)
    assert pameas.to_dbc(second, fundamental) == pytest.approx(-20.0, abs=0.01)
    assert pameas.to_dbc(third, fundamental) == pytest.approx(20 * math.log10(0.03), abs=0.01)


def test_window_reaching_before_run_start_is_refused():
    time = uniform_time(3e-9)
    with pytest.raises(pameas.MeasureError, match="outside the run"):
        pameas.harmonic_power(time, carrier(time), time[-1], CARRIER, 10)


def test_coarse_time_steps_are_refused():
    time = uniform_time(10e-9, step=50e-12)
    with pytest.raises(pameas.MeasureError, match="time steps"):
        pameas.harmonic_power(time, carrier(time), time[-1], CARRIER, 10)


# SETTLE CHECK
@pytest.mark.parametrize("growth, settled", [(0.005, True), (0.01, False)],
                         ids=["half_percent_passes", "one_percent_fails"])
def test_settle_check_on_envelope_still_moving(tmp_path, capsys, growth, settled):
    time = uniform_time(40e-9)
    envelope = 1.0 + growth * time / 30e-9
    write_dat(tmp_path / "pdc.dat", standard_run(time, envelope * carrier(time)))
    code, out, err = measure(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    if settled:
        assert code == 0, err
    else:
        assert code != 0 and out == ""
        moved = float(re.search(r"Pout moved ([-+][\d.]+) dB", err)[1])
        assert moved == pytest.approx(20 * math.log10(1 + growth * 30 / 30), abs=0.005)


# PDC
def test_pdc_is_mean_of_instant_supply_power(tmp_path, capsys):
    time = uniform_time(40e-9)
    ripple = np.cos(2 * np.pi * CARRIER * time)
    pdc_run(tmp_path, time, vsup=1.8 + 0.1 * ripple, isup=-(0.025 - 0.01 * ripple))
    figures, _ = expect_figures(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    assert figures["pdc_mw"] == pytest.approx(45.0 - 0.5, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_pdc_on_ragged_grid_with_repeated_breakpoints_and_harmonics(tmp_path, capsys):
    time = ragged_time(40e-9)
    assert np.any(np.diff(time) == 0)
    rfout = carrier(time, harmonics=[(2, 0.2), (3, 0.1)])
    write_dat(tmp_path / "pdc.dat", standard_run(time, rfout, isup=-0.03))
    figures, _ = expect_figures(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(54.0, abs=0.01)


@pytest.mark.parametrize("levels, h2, largest", [
    ((0.01, 0.003), -40.0, -40.0),
    ((0.003, 0.02), 20 * math.log10(0.003), 20 * math.log10(0.02)),
], ids=["second_larger", "third_larger"])
def test_pdc_harmonics_in_dbc(tmp_path, capsys, levels, h2, largest):
    time = uniform_time(40e-9)
    rfout = carrier(time, harmonics=[(2, levels[0]), (3, levels[1])])
    write_dat(tmp_path / "pdc.dat", standard_run(time, rfout))
    figures, _ = expect_figures(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER,
                                "--harmonics")
    assert figures["h2_dbc"] == pytest.approx(h2, abs=0.05)
    assert figures["harmonic_max_dbc"] == pytest.approx(largest, abs=0.05)


def test_pdc_prints_no_harmonics_unless_asked(tmp_path, capsys):
    pdc_run(tmp_path)
    figures, _ = expect_figures(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    assert set(figures) == {"pdc_mw", "pout_dbm"}


def test_reversed_supply_current_is_refused(tmp_path, capsys):
    pdc_run(tmp_path, isup=0.02)
    err = expect_failure(capsys, "pdc", "--dir", tmp_path, "--freq", CARRIER)
    assert "i(vsup) sign" in err


# SWITCH GATE
VTH = "@m.xvth.msky130_fd_pr__nfet_01v8[vth]"
SWITCH_BIAS = 0.6
SWITCH_SWING = 0.9
DRAIN_PHASE = 1.2      # radians the drain leads the gate by
HALVES = {"a": ("v(g1a)", "v(biasa)", "v(da)"), "b": ("v(g1b)", "v(biasb)", "v(db)")}


def switch_crossings(time, level, offset, phase=0.0):
    """Times at which a gate of bias plus offset plus a sine of phase rises through level."""
    angle = math.asin((level - SWITCH_BIAS - offset) / SWITCH_SWING)
    cycles = np.arange(0, math.ceil(time[-1] * CARRIER) + 1)
    return (angle - phase + 2 * np.pi * cycles) / (2 * np.pi * CARRIER)


def switch_run(folder, offsets, level=0.7, bumps=(), vth=None, left_out=(), ripple=0.0):
    """pdc.dat with a gate, a bias and a drain for each half (b in antiphase), plus the
    threshold column; each bump is (half, index of a turn-on crossing, volts on the drain).
    The ripple at the third harmonic rides on both gate and bias."""
    time = uniform_time(40e-9)
    run = standard_run(time, carrier(time))
    ripple = ripple * np.sin(2 * np.pi * 3 * CARRIER * time)
    for (half, (gate, bias, drain)), offset in zip(HALVES.items(), offsets):
        phase = 0.0 if half == "a" else np.pi
        angle = 2 * np.pi * CARRIER * time + phase
        run[bias] = SWITCH_BIAS + ripple
        run[gate] = SWITCH_BIAS + ripple + offset + SWITCH_SWING * np.sin(angle)
        run[drain] = 2.0 + np.sin(angle + DRAIN_PHASE)
        for which, index, height in bumps:
            if which == half:
                center = switch_crossings(time, level, offset, phase)[index]
                run[drain] = run[drain] + pulse(time, center, height, width=100e-12)
    run[VTH] = np.full_like(time, level) if vth is None else vth(time)
    for name in left_out:
        del run[name]
    write_dat(folder / "pdc.dat", run)
    return time


def switch_command(folder, halves=("a", "b")):
    gates, biases, drains = (",".join(HALVES[half][index] for half in halves)
                             for index in range(3))
    return ("pdc", "--dir", folder, "--freq", CARRIER, "--gate", gates, "--bias", biases,
            "--drain", drains, "--vth", VTH)


def turn_on_volts(level, offset):
    return 2.0 + math.sin(math.asin((level - SWITCH_BIAS - offset) / SWITCH_SWING)
                          + DRAIN_PHASE)


@pytest.mark.parametrize("offset", [1.3e-3, -0.4e-3], ids=["above_bias", "below_bias"])
def test_switch_offset_and_turn_on_drain_of_one_half(tmp_path, capsys, offset):
    switch_run(tmp_path, [offset], ripple=0.01)
    figures, err = expect_figures(capsys, *switch_command(tmp_path, ["a"]))
    assert figures["g1_offset_mv"] == pytest.approx(offset * 1e3, abs=0.005)
    assert figures["v_on_v"] == pytest.approx(turn_on_volts(0.7, offset), abs=2e-3)
    assert "switch threshold 0.7000 V" in err


# 2 + sin(asin((level - 0.6) / 0.9) + 1.2); the falling edge at 0.7 V would read 1.11 V
@pytest.mark.parametrize("level, volts", [(0.7, 2.966), (0.4, 2.828)])
def test_turn_on_follows_the_threshold_column(tmp_path, capsys, level, volts):
    switch_run(tmp_path, [0.0], level=level)
    figures, _ = expect_figures(capsys, *switch_command(tmp_path, ["a"]))
    assert figures["v_on_v"] == pytest.approx(volts, abs=2e-3)


# The last 10 cycles of 40 ns at 2.44 GHz hold crossings 88 to 97; 87 is before the window.
@pytest.mark.parametrize("bumps", [
    [("a", 88, 0.5), ("a", 87, 1.0)],
    [("a", 97, 0.5), ("a", 87, 1.0)],
], ids=["worst_cycle_first", "worst_cycle_last"])
def test_turn_on_drain_is_highest_of_the_last_10_cycles(tmp_path, capsys, bumps):
    time = switch_run(tmp_path, [0.0], bumps=bumps)
    start = time[-1] - 10 / CARRIER
    crossings = switch_crossings(time, 0.7, 0.0)
    assert crossings[87] < start < crossings[88] and crossings[97] < time[-1] < crossings[98]
    figures, _ = expect_figures(capsys, *switch_command(tmp_path, ["a"]))
    assert figures["v_on_v"] == pytest.approx(turn_on_volts(0.7, 0.0) + 0.5, abs=2e-3)


@pytest.mark.parametrize("halves", [("a", "b"), ("b", "a")], ids=["a_first", "b_first"])
@pytest.mark.parametrize("offsets, worst", [
    ((0.5e-3, -1.2e-3), -1.2),
    ((-1.2e-3, 0.5e-3), -1.2),
    ((-0.5e-3, 1.2e-3), 1.2),
], ids=["b_negative_larger", "a_negative_larger", "b_positive_larger"])
def test_worst_half_offset_keeps_its_sign(tmp_path, capsys, halves, offsets, worst):
    switch_run(tmp_path, offsets, ripple=0.01)
    figures, _ = expect_figures(capsys, *switch_command(tmp_path, halves))
    assert figures["g1_offset_mv"] == pytest.approx(worst, abs=0.005)


@pytest.mark.parametrize("halves", [("a", "b"), ("b", "a")], ids=["a_first", "b_first"])
@pytest.mark.parametrize("bumps, height", [
    ([("a", 90, 0.3), ("b", 92, 0.6)], 0.6),
    ([("a", 90, 0.6), ("b", 92, 0.3)], 0.6),
], ids=["b_higher", "a_higher"])
def test_turn_on_drain_is_the_higher_half(tmp_path, capsys, halves, bumps, height):
    switch_run(tmp_path, [0.0, 0.0], bumps=bumps)
    figures, _ = expect_figures(capsys, *switch_command(tmp_path, halves))
    assert figures["v_on_v"] == pytest.approx(turn_on_volts(0.7, 0.0) + height, abs=2e-3)


def test_gate_never_reaching_the_threshold_is_refused(tmp_path, capsys):
    switch_run(tmp_path, [0.0], level=1.6)
    err = expect_failure(capsys, *switch_command(tmp_path, ["a"]))
    assert "v(g1a) does not rise through 1.6000 V in 10 of the last 10 cycles" in err


def test_drifting_or_negative_threshold_is_refused(tmp_path, capsys):
    switch_run(tmp_path, [0.0], vth=lambda time: 0.7 + 0.1 * time / time[-1])
    err = expect_failure(capsys, *switch_command(tmp_path, ["a"]))
    assert "not on a fixed bias" in err

    switch_run(tmp_path, [0.0], vth=lambda time: np.full_like(time, -0.7))
    err = expect_failure(capsys, *switch_command(tmp_path, ["a"]))
    assert "expected a positive threshold" in err


@pytest.mark.parametrize("column", [VTH, "v(biasb)", "v(db)"])
def test_switch_missing_column_is_refused(tmp_path, capsys, column):
    switch_run(tmp_path, [0.0, 0.0], left_out=[column])
    err = expect_failure(capsys, *switch_command(tmp_path))
    assert f"no column {column}" in err


def test_switch_garbled_threshold_is_refused(tmp_path, capsys):
    switch_run(tmp_path, [0.0])
    lines = (tmp_path / "pdc.dat").read_text().splitlines()
    fields = lines[7].split()
    fields[-1] = "nan"
    lines[7] = " ".join(fields)
    (tmp_path / "pdc.dat").write_text("\n".join(lines) + "\n")
    err = expect_failure(capsys, *switch_command(tmp_path, ["a"]))
    assert f"line 8: column {VTH} is nan" in err


def test_switch_options_must_come_together_and_match(tmp_path, capsys):
    switch_run(tmp_path, [0.0, 0.0])
    command = switch_command(tmp_path)
    err = expect_failure(capsys, *command[:-2])
    assert "go together" in err

    unequal = list(command)
    unequal[unequal.index("--drain") + 1] = "v(da)"
    err = expect_failure(capsys, *unequal)
    assert "one for each half" in err


# MID COIL AND DRIVE
def unbalanced_run(folder, mid_ma=3.2, weaker_db=1.0, late_deg=10.0):
    time = uniform_time(40e-9)
    run = standard_run(time, carrier(time))
    angle = 2 * np.pi * CARRIER * time
    run["i(lmid)"] = mid_ma * 1e-3 + 0.04 * np.sin(angle)
    run["v(rfp,vss)"] = 0.632 * np.sin(angle)
    run["v(rfn,vss)"] = (0.632 * 10 ** (-weaker_db / 20)
                     * np.sin(angle + math.radians(180 - late_deg)))
    write_dat(folder / "pdc.dat", run)


def unbalanced_command(folder, weaker_db=1, late_deg=10):
    return ("pdc", "--dir", folder, "--freq", CARRIER, "--harmonics", "--mid", "i(lmid)",
            "--drive", "v(rfp,vss)", "v(rfn,vss)", "--weaker-db", weaker_db,
            "--late-deg", late_deg)


@pytest.mark.parametrize("mid_ma", [3.2, -0.7])
def test_mid_coil_dc_current_keeps_its_sign(tmp_path, capsys, mid_ma):
    unbalanced_run(tmp_path, mid_ma)
    figures, err = expect_figures(capsys, *unbalanced_command(tmp_path))
    assert figures["mid_dc_ma"] == pytest.approx(mid_ma, abs=1e-3)
    assert "v(rfn,vss) 1.0000 dB weaker and 10.000 degrees later" in err


@pytest.mark.parametrize("weaker_db, late_deg", [(1, -10), (-1, 10), (2, 10), (1, 20)],
                         ids=["early", "stronger", "twice_weaker", "twice_late"])
def test_drive_of_another_imbalance_is_refused(tmp_path, capsys, weaker_db, late_deg):
    unbalanced_run(tmp_path, weaker_db=weaker_db, late_deg=late_deg)
    err = expect_failure(capsys, *unbalanced_command(tmp_path))
    assert "not 1 dB and 10 degrees" in err


def test_drive_options_must_come_together(tmp_path, capsys):
    unbalanced_run(tmp_path)
    err = expect_failure(capsys, *unbalanced_command(tmp_path)[:-2])
    assert "go together" in err


def test_missing_mid_column_is_refused(tmp_path, capsys):
    unbalanced_run(tmp_path)
    command = list(unbalanced_command(tmp_path))
    command[command.index("--mid") + 1] = "i(l.xdut.xmid.xlmid.l1)"
    err = expect_failure(capsys, *command)
    assert "no column i(l.xdut.xmid.xlmid.l1)" in err


# FUNC
def func_run(folder, envelope=None, stop=60e-9):
    time = uniform_time(stop)
    rfout = carrier(time, start=RELEASE)
    if envelope is not None:
        rfout = rfout * envelope(time)
    isup = np.where(time < RELEASE, -0.005, -0.02)
    inside = (time >= 4.9e-9) & (time <= 19.05e-9)
    ipin = np.where(inside, -12e-6, 3e-3)
    write_dat(folder / "func.dat", standard_run(time, rfout, isup=isup, ipin=ipin))


def test_func_known_pout_pdc_pae_wake_and_powerdown_current(tmp_path, capsys):
    func_run(tmp_path)
    figures, _ = expect_figures(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                                "--release", RELEASE)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(36.0, abs=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * 9 / 36, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(1e9 / CARRIER, abs=1e-3)
    assert figures["pd_ua"] == pytest.approx(12.0, abs=0.01)

    figures, _ = expect_figures(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                                "--release", RELEASE, "--pin-mw", 2)
    assert figures["pae_pct"] == pytest.approx(100 * 8 / 36, abs=0.01)


def test_func_wake_time_of_exponential_envelope(tmp_path, capsys):
    tau = 2e-9
    func_run(tmp_path, lambda time: 1 - np.exp(-np.clip(time - RELEASE, 0, None) / tau),
             stop=80e-9)
    figures, _ = expect_figures(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                                "--release", RELEASE)
    # The amplitude is within 1 dB from tau ln(1 / (1 - 10^(-1/20))) on. One-cycle windows
    # judge it about half a cycle late and report whole cycles.
    crossing = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert crossing * 1e9 < figures["wake_ns"] <= (crossing + 1.25 / CARRIER) * 1e9
    assert figures["wake_ns"] * 1e-9 * CARRIER == pytest.approx(12, abs=1e-3)


def test_func_wake_refused_when_no_cycle_stays_within_1_db(tmp_path, capsys):
    # Envelope switches every 5 cycles, so every 10-cycle Pout is steady but no cycle is near it.
    def envelope(time):
        return np.where(np.floor((time - RELEASE) * CARRIER / 5) % 2 == 0, 1.0, 0.3)

    func_run(tmp_path, envelope)
    err = expect_failure(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                         "--release", RELEASE)
    assert "1.0 dB band" in err


def test_func_powerdown_window_under_5_ns_is_refused(tmp_path, capsys):
    func_run(tmp_path)
    err = expect_failure(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                         "--release", 10.9e-9)
    assert "shorter than" in err


def test_func_end_to_end_from_ngspice_sine_deck(tmp_path, capsys):
    run_ngspice("sine_func.cir", tmp_path)
    figures, _ = expect_figures(capsys, "func", "--dir", tmp_path, "--freq", CARRIER,
                                "--release", RELEASE)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(36.018, abs=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * 9 / 36.018, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(1e9 / CARRIER, abs=1e-3)
    assert figures["pd_ua"] == pytest.approx(10.0, abs=0.01)


# POUT ACROSS THE BAND
def band_runs(folder, amplitudes, pdc_mw, harmonics):
    time = uniform_time(40e-9)
    for freq, amplitude, power, levels in zip(BAND, amplitudes, pdc_mw, harmonics):
        rfout = carrier(time, amplitude, freq, harmonics=levels)
        run = standard_run(time, rfout, isup=-power * 1e-3 / 1.8)
        write_dat(folder / f"pout_{pameas.frequency_tag(freq)}.dat", run)


def pout_figures(capsys, folder):
    figures, _ = expect_figures(capsys, "pout", "--dir", folder,
                                "--freqs", "2.405e9,2.44e9,2.48e9")
    return figures


@pytest.mark.parametrize("amplitudes, pdc_mw", [
    ((0.9, 1.0, 1.1), (20, 45, 30)),
    ((1.1, 1.0, 0.9), (30, 20, 20)),
], ids=["low_pout_first", "low_pout_last"])
def test_pout_band_min_max_and_pae_min(tmp_path, capsys, amplitudes, pdc_mw):
    band_runs(tmp_path, amplitudes, pdc_mw, [()] * 3)
    figures = pout_figures(capsys, tmp_path)

    pout_dbm = [dbm_of_amplitude(amplitude) for amplitude in amplitudes]
    pae = [100 * (10 ** (level / 10) - 1) / power for level, power in zip(pout_dbm, pdc_mw)]
    assert figures["pout_min_dbm"] == pytest.approx(min(pout_dbm), abs=0.01)
    assert figures["pout_max_dbm"] == pytest.approx(max(pout_dbm), abs=0.01)
    assert figures["pae_min_pct"] == pytest.approx(min(pae), abs=0.01)
    for tag, level, efficiency in zip(("2405", "2440", "2480"), pout_dbm, pae):
        assert figures[f"pout_{tag}_dbm"] == pytest.approx(level, abs=0.01)
        assert figures[f"pae_{tag}_pct"] == pytest.approx(efficiency, abs=0.01)


@pytest.mark.parametrize("harmonics, expected", [
    ([[(2, 0.01), (3, 0.01)], [(2, 0.1), (3, 0.02)], [(2, 0.01), (3, 0.01)]], -20.0),
    ([[(2, 0.01), (3, 0.01)], [(2, 0.02), (3, 0.01)], [(2, 0.02), (3, 0.08)]],
     20 * math.log10(0.08)),
], ids=["second_worse_mid_band", "third_worse_top_band"])
def test_pout_harmonic_max_dbc(tmp_path, capsys, harmonics, expected):
    band_runs(tmp_path, (1.0, 1.0, 1.0), (40, 40, 40), harmonics)
    figures = pout_figures(capsys, tmp_path)
    assert figures["harmonic_max_dbc"] == pytest.approx(expected, abs=0.05)


def test_pout_missing_frequency_file_is_refused(tmp_path, capsys):
    band_runs(tmp_path, (1.0, 1.0, 1.0), (40, 40, 40), [()] * 3)
    (tmp_path / "pout_2480.dat").unlink()
    err = expect_failure(capsys, "pout", "--dir", tmp_path, "--freqs", "2.405e9,2.44e9,2.48e9")
    assert "pout_2480.dat" in err


# LEVELS
LEVEL_VC2 = "v(xdut.xcore.vc2)"


def level_runs(folder, amplitudes, pdc_mw, vc2=(1.8, 1.3, 1.2, 1.0)):
    time = uniform_time(60e-9)
    for code, amplitude, power, gate in zip(pameas.MODE_CODES, amplitudes, pdc_mw, vc2):
        run = standard_run(time, carrier(time, amplitude), isup=-power * 1e-3 / 1.8)
        run[LEVEL_VC2] = gate + 0.05 * np.sin(2 * np.pi * CARRIER * time)
        write_dat(folder / f"level_{code}.dat", run)


def level_figures(capsys, folder):
    figures, _ = expect_figures(capsys, "level", "--dir", folder, "--freq", CARRIER,
                                "--vc2", LEVEL_VC2)
    return figures


def test_level_known_pout_pdc_pae_vc2_and_steps(tmp_path, capsys):
    amplitudes = (1.2, 0.9, 0.6, 0.3)
    pdc_mw = (45, 30, 25, 14)
    level_runs(tmp_path, amplitudes, pdc_mw)
    figures = level_figures(capsys, tmp_path)

    pout_dbm = [dbm_of_amplitude(amplitude) for amplitude in amplitudes]
    for code, level, power, gate in zip(pameas.MODE_CODES, pout_dbm, pdc_mw,
                                        (1.8, 1.3, 1.2, 1.0)):
        assert figures[f"pout_{code}_dbm"] == pytest.approx(level, abs=0.01)
        assert figures[f"pdc_{code}_mw"] == pytest.approx(power, rel=1e-3)
        pae = 100 * (10 ** (level / 10) - 1) / power
        assert figures[f"pae_{code}_pct"] == pytest.approx(pae, abs=0.01)
        assert figures[f"vc2_{code}_v"] == pytest.approx(gate, abs=1e-3)
    assert figures["step_10_db"] == pytest.approx(20 * math.log10(0.9 / 1.2), abs=0.01)
    assert figures["step_01_db"] == pytest.approx(20 * math.log10(0.6 / 1.2), abs=0.01)
    assert figures["step_00_db"] == pytest.approx(20 * math.log10(0.3 / 1.2), abs=0.01)


@pytest.mark.parametrize("amplitudes, expected", [
    ((1.0, 0.9, 0.5, 0.2), 20 * math.log10(1.0 / 0.9)),
    ((1.0, 0.5, 0.2, 0.19), 20 * math.log10(0.2 / 0.19)),
    ((1.0, 0.5, 0.6, 0.2), 20 * math.log10(0.5 / 0.6)),
], ids=["closest_at_top", "closest_at_bottom", "code_01_above_code_10"])
def test_level_gap_is_smallest_step_between_neighbours(tmp_path, capsys, amplitudes, expected):
    level_runs(tmp_path, amplitudes, (40, 30, 20, 10))
    assert level_figures(capsys, tmp_path)["gap_min_db"] == pytest.approx(expected, abs=0.01)


def test_level_missing_code_file_is_refused(tmp_path, capsys):
    level_runs(tmp_path, (1.0, 0.7, 0.5, 0.25), (40, 30, 20, 10))
    (tmp_path / "level_01.dat").unlink()
    err = expect_failure(capsys, "level", "--dir", tmp_path, "--freq", CARRIER,
                         "--vc2", LEVEL_VC2)
    assert "level_01.dat" in err


def test_level_missing_vc2_column_is_refused(tmp_path, capsys):
    level_runs(tmp_path, (1.0, 0.7, 0.5, 0.25), (40, 30, 20, 10))
    err = expect_failure(capsys, "level", "--dir", tmp_path, "--freq", CARRIER,
                         "--vc2", "v(xdut.xcore.vc4)")
    assert "vc4" in err


# STRESS
STRESS_DEVICES = """\
* test devices
ma   lv  v(da)  v(ga)  v(sa)  0

mb   lv  v(db)  v(gb)  0      v(bb)
mc   lv  v(dc)  v(gc)  v(sc)  v(bc)
mh   hv  v(dh)  v(gh)  v(sh)  v(bh)
"""
STRESS_NODES = ("v(da)", "v(ga)", "v(sa)", "v(db)", "v(gb)", "v(bb)", "v(dc)", "v(gc)",
                "v(sc)", "v(bc)", "v(dh)", "v(gh)", "v(sh)", "v(bh)")


def stress_runs(folder, pulses, envelope_growth=0.0):
    time = uniform_time(40e-9)
    for freq in (2.405e9, 2.48e9):
        tag = pameas.frequency_tag(freq)
        envelope = 1.0 + envelope_growth * time / 30e-9 if tag == "2480" else 1.0
        columns = standard_run(time, envelope * carrier(time, freq=freq))
        nodes = {name: np.zeros_like(time) for name in STRESS_NODES}
        nodes["v(sh)"] += 0.5
        nodes["v(gh)"] += 1.8
        for file_tag, name, center, height in pulses:
            if file_tag == tag:
                nodes[name] = nodes[name] + pulse(time, center, height)
        write_dat(folder / f"stress_{tag}.dat", {**columns, **nodes})
    (folder / "test.devices").write_text(STRESS_DEVICES)


def stress_command(folder, drain="v(dh)"):
    return ("stress", "--dir", folder, "--freqs", "2.405e9,2.48e9",
            "--devices", folder / "test.devices", "--drain", drain)


def steps_run(folder, vc2, pulses=()):
    time = uniform_time(40e-9)
    columns = standard_run(time, carrier(time))
    nodes = {name: np.zeros_like(time) for name in STRESS_NODES}
    nodes["v(sh)"] += 0.5
    nodes["v(gh)"] += 1.8
    for name, center, height in pulses:
        nodes[name] = nodes[name] + pulse(time, center, height)
    ripple = 0.05 * np.sin(2 * np.pi * CARRIER * time)
    write_dat(folder / "stress_steps.dat", {**columns, **nodes, "v(vc2)": vc2(time) + ripple})


def steps_command(folder):
    return stress_command(folder) + ("--steps-freq", CARRIER, "--first-step", 10e-9,
                                     "--return-step", 25e-9, "--vc2", "v(vc2)")


@pytest.mark.parametrize("bump, expected", [
    (0.0, 1.0),
    (0.18, 1.1),
    (-0.36, 0.8),
], ids=["steps_down_only", "rise_after_steps", "return_below_code_11"])
def test_stress_vc2_step_ratio_of_known_levels(tmp_path, capsys, bump, expected):
    stress_runs(tmp_path, [])

    def vc2(time):
        level = np.where(time < 10e-9, 1.8, np.where(time < 20e-9, 1.3, 1.0))
        return np.where((time >= 25e-9) & (time < 28e-9), 1.8 + bump, level)

    steps_run(tmp_path, vc2)
    figures, _ = expect_figures(capsys, *steps_command(tmp_path))
    assert figures["vc2_step_ratio"] == pytest.approx(expected, abs=2e-3)


def test_stress_vc2_step_ratio_ignores_what_follows_the_return(tmp_path, capsys):
    stress_runs(tmp_path, [])

    def vc2(time):
        level = np.where((time >= 10e-9) & (time < 25e-9), 1.2, 1.8)
        return np.where((time >= 32e-9) & (time < 35e-9), 1.98, level)

    steps_run(tmp_path, vc2)
    figures, _ = expect_figures(capsys, *steps_command(tmp_path))
    assert figures["vc2_step_ratio"] == pytest.approx(1.0, abs=2e-3)


def test_stress_steps_file_joins_the_worst_device_search(tmp_path, capsys):
    stress_runs(tmp_path, [("2405", "v(da)", 12e-9, 1.5)])
    steps_run(tmp_path, lambda time: np.full_like(time, 1.8), [("v(db)", 30e-9, 1.7)])
    figures, err = expect_figures(capsys, *steps_command(tmp_path))
    assert figures["lv_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert "mb" in err and "stress_steps.dat" in err


def test_stress_steps_without_vc2_column_or_first_step_is_refused(tmp_path, capsys):
    stress_runs(tmp_path, [])
    steps_run(tmp_path, lambda time: np.full_like(time, 1.8))
    command = list(steps_command(tmp_path))
    command[command.index("v(vc2)")] = "v(vc4)"
    assert "vc4" in expect_failure(capsys, *command)
    assert "--first-step" in expect_failure(capsys, *stress_command(tmp_path),
                                            "--steps-freq", CARRIER, "--vc2", "v(vc2)")
    assert "after the first" in expect_failure(capsys, *stress_command(tmp_path),
                                               "--steps-freq", CARRIER, "--first-step", 20e-9,
                                               "--return-step", 10e-9, "--vc2", "v(vc2)")


def test_stress_missing_steps_file_is_refused(tmp_path, capsys):
    stress_runs(tmp_path, [])
    assert "stress_steps.dat" in expect_failure(capsys, *steps_command(tmp_path))


HV_PULSES = [("2405", "v(dh)", 22e-9, 5.0), ("2480", "v(gh)", 26e-9, -4.8)]


@pytest.mark.parametrize("pulses, device, file_name", [
    ([("2405", "v(da)", 12e-9, 1.7), ("2480", "v(db)", 14e-9, 1.5)], "ma", "stress_2405.dat"),
    ([("2405", "v(da)", 12e-9, 1.5), ("2480", "v(db)", 14e-9, 1.7)], "mb", "stress_2480.dat"),
], ids=["worst_in_device_a_first_file", "worst_in_device_b_second_file"])
def test_stress_lv_worst_device(tmp_path, capsys, pulses, device, file_name):
    stress_runs(tmp_path, pulses + HV_PULSES)
    figures, err = expect_figures(capsys, *stress_command(tmp_path))
    assert figures["lv_max_v"] == pytest.approx(1.7, abs=1e-3)
    lv_line = next(line for line in err.splitlines() if line.startswith("lv_max_v"))
    assert f" {device} " in lv_line and file_name in lv_line


def test_stress_negative_excursion_caught_by_magnitude(tmp_path, capsys):
    # Drain of mb dips below its grounded source, bulk and gate: every difference is negative.
    # The drain peak is the largest signed value, so the dip does not count there.
    stress_runs(tmp_path, [("2405", "v(da)", 12e-9, 1.2), ("2480", "v(db)", 18e-9, -1.9),
                           ("2480", "v(db)", 30e-9, 0.6)] + HV_PULSES)
    figures, err = expect_figures(capsys, *stress_command(tmp_path, drain="v(db)"))
    assert figures["lv_max_v"] == pytest.approx(1.9, abs=1e-3)
    assert "on mb d-g at 18.000 ns in stress_2480.dat" in err
    assert figures["drain_peak_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("pair", ["d-g", "d-s", "d-b", "g-s", "g-b", "s-b"])
def test_stress_lv_checks_every_terminal_pair(tmp_path, capsys, pair):
    # Opposite half swings on two terminals reach 1.8 V across that pair alone.
    high, low = (f"v({terminal}c)" for terminal in pair.split("-"))
    stress_runs(tmp_path, [("2480", high, 30e-9, 0.9), ("2480", low, 30e-9, -0.9)]
                + HV_PULSES)
    figures, err = expect_figures(capsys, *stress_command(tmp_path))
    assert figures["lv_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert f"on mc {pair} at 30.000 ns" in err


def test_stress_hv_figures_and_drain_peak(tmp_path, capsys):
    stress_runs(tmp_path, [("2405", "v(da)", 12e-9, 1.2)] + HV_PULSES)
    figures, err = expect_figures(capsys, *stress_command(tmp_path))
    assert figures["hv_ds_max_v"] == pytest.approx(4.5, abs=1e-3)
    assert figures["hv_g_max_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["drain_peak_v"] == pytest.approx(5.0, abs=1e-3)
    assert "hv_g_max_v: 3.5000 V on mh g-s at 26.000 ns in stress_2480.dat" in err
    assert "hv_ds_max_v: 4.5000 V on mh d-s at 22.000 ns in stress_2405.dat" in err


def test_stress_unsettled_file_is_refused(tmp_path, capsys):
    stress_runs(tmp_path, HV_PULSES, envelope_growth=0.01)
    err = expect_failure(capsys, *stress_command(tmp_path))
    assert "stress_2480.dat not settled" in err


@pytest.mark.parametrize("line, message", [
    ("mx   mv  v(da)  v(ga)  v(sa)  0", "unknown kind 'mv'"),
    ("mx   lv  v(da)  v(ga)  v(sa)", "found 5 fields"),
    ("mx   lv  v(da)  v(nowhere)  v(sa)  0", "no column v(nowhere)"),
], ids=["unknown_kind", "wrong_field_count", "column_not_in_data"])
def test_stress_bad_devices_line_is_refused(tmp_path, capsys, line, message):
    stress_runs(tmp_path, HV_PULSES)
    (tmp_path / "test.devices").write_text(STRESS_DEVICES + line + "\n")
    err = expect_failure(capsys, *stress_command(tmp_path))
    assert message in err


def test_stress_example_devices_file_parses():
    devices = pameas.read_devices(CASES / "stress.devices")
    assert [(device.name, device.kind) for device in devices] == [("xcs", "lv"), ("xcas", "hv")]
    assert devices[1].terminals == {"d": "v(drn)", "g": "v(gcas)", "s": "v(mid)", "b": "0"}


# STABILITY
def pi_attenuator_s(z0=50.0):
    shunt = 1 / 150.5
    series = 1 / 37.35
    admittance = np.array([[shunt + series, -series], [-series, shunt + series]])
    identity = np.eye(2)
    return (identity - z0 * admittance) @ np.linalg.inv(identity + z0 * admittance)


def test_k_and_b1_of_6_db_pi_attenuator_from_s_matrix():
    s = pi_attenuator_s()
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-6.0, abs=0.01)
    k, b1, degenerate = pameas.stability(*(np.array([s[row, column]]) for row, column in
                                           ((0, 0), (1, 0), (0, 1), (1, 1))))
    assert k[0] == pytest.approx(2.116, abs=1e-3)
    assert b1[0] == pytest.approx(0.937, abs=1e-3)
    assert not degenerate.any()


def stab_file(folder, rows):
    rows = np.array(rows, dtype=complex)
    columns = {"frequency": (np.arange(len(rows)) + 1) * 1e9}
    for index, name in enumerate(pameas.S_COLUMNS):
        columns[name] = rows[:, index]
    write_dat(folder / "stab.dat", columns)


def matched_row(transmission, output_match=0.0):
    return (0.0, transmission, transmission, output_match)


@pytest.mark.parametrize("reverse", [False, True], ids=["k_worst_first_b1_worst_last",
                                                       "b1_worst_first_k_worst_last"])
def test_stab_k_and_b1_minima_at_either_end_of_sweep(tmp_path, capsys, reverse):
    turn = np.exp(0.7j)
    rows = [matched_row(0.5 * turn), matched_row(0.3), matched_row(0.25 * turn),
            matched_row(0.3), matched_row(0.2, 0.9j)]
    if reverse:
        rows.reverse()
    stab_file(tmp_path, rows)
    figures, err = expect_figures(capsys, "stab", "--dir", tmp_path)
    assert figures["k_min"] == pytest.approx((1 + 0.5 ** 4) / (2 * 0.5 ** 2), abs=1e-4)
    assert figures["b1_min"] == pytest.approx(1 - 0.81 - 0.2 ** 4, abs=1e-4)
    k_at, b1_at = ("5.0000e+09", "1.0000e+09") if reverse else ("1.0000e+09", "5.0000e+09")
    assert f"k_min at {k_at} Hz, b1_min at {b1_at} Hz" in err


def test_stab_zero_reverse_transmission_takes_k_as_1e6_with_note(tmp_path, capsys):
    stab_file(tmp_path, [(0.1, 2.0, 0.0, 0.1)] * 3)
    figures, err = expect_figures(capsys, "stab", "--dir", tmp_path)
    assert figures["k_min"] == 1e6
    assert figures["b1_min"] == pytest.approx(1 + 0.01 - 0.01 - 1e-4, abs=1e-6)
    assert "K taken as 1e+06" in err


def test_stab_real_only_s_column_is_refused(tmp_path, capsys):
    write_dat(tmp_path / "stab.dat", {"frequency": np.array([1e9, 2e9]),
                                      "S_1_1": np.zeros(2, dtype=complex),
                                      "S_2_1": np.ones(2),
                                      "S_1_2": np.ones(2, dtype=complex),
                                      "S_2_2": np.zeros(2, dtype=complex)})
    err = expect_failure(capsys, "stab", "--dir", tmp_path)
    assert "S_2_1 needs real and imaginary columns" in err


def test_stab_end_to_end_from_ngspice_attenuator_deck(tmp_path, capsys):
    run_ngspice("attenuator_sp.cir", tmp_path)
    figures, _ = expect_figures(capsys, "stab", "--dir", tmp_path)
    assert figures["k_min"] == pytest.approx(2.116, abs=1e-3)
    assert figures["b1_min"] == pytest.approx(0.937, abs=1e-3)


# RING
RING_FREQ = 1e9
RING_KICKS = (10e-9, 50e-9, 90e-9)


def ring_file(folder, taus):
    time = uniform_time(120e-9, step=10e-12)
    columns = {
        "time": time,
        "v(vsup)": np.full_like(time, 1.8),
        "i(vsup)": np.where(time < RING_KICKS[0] + 0.1e-9, -3.5e-3, -4.2e-3),
        "i(vpin)": np.full_like(time, 2e-6),
    }
    for node, node_taus in taus.items():
        volts = np.full_like(time, 0.9)
        for kick, tau in zip(RING_KICKS, node_taus):
            if tau:
                after = np.clip(time - kick, 0, None)
                volts += np.where(time >= kick, 0.05 * np.exp(-after / tau)
                                  * np.sin(2 * np.pi * RING_FREQ * after), 0.0)
        columns[node] = volts
    write_dat(folder / "ring.dat", columns)


def ring_command(folder, kicks="10e-9,50e-9,90e-9"):
    return ("ring", "--dir", folder, "--kicks", kicks, "--observe", "v(n1),v(n2),v(quiet)")


@pytest.mark.parametrize("taus, worst", [
    ({"v(n1)": (10e-9, 4e-9, 4e-9), "v(n2)": (4e-9, 6e-9, 4e-9), "v(quiet)": ()},
     "v(n1) after the kick at 10.000 ns"),
    ({"v(n1)": (4e-9, 4e-9, 6e-9), "v(n2)": (4e-9, 6e-9, 10e-9), "v(quiet)": ()},
     "v(n2) after the kick at 90.000 ns"),
], ids=["worst_first_kick_first_node", "worst_last_kick_second_node"])
def test_ring_ratio_of_damped_sinusoid(tmp_path, capsys, taus, worst):
    ring_file(tmp_path, taus)
    figures, err = expect_figures(capsys, *ring_command(tmp_path, "50e-9,10e-9,90e-9"))
    assert figures["ring_ratio"] == pytest.approx(math.exp(-20 / 10), rel=0.03)
    assert figures["idle_ma"] == pytest.approx(3.5, abs=1e-3)
    assert worst in err


def test_ring_kick_reaching_no_node_is_refused(tmp_path, capsys):
    ring_file(tmp_path, {"v(n1)": (4e-9, 0, 4e-9), "v(n2)": (4e-9, 0, 4e-9), "v(quiet)": ()})
    err = expect_failure(capsys, *ring_command(tmp_path))
    assert "kick at 50.000 ns moved no observed node" in err


def test_ring_kick_too_close_to_run_end_is_refused(tmp_path, capsys):
    ring_file(tmp_path, {"v(n1)": (10e-9, 4e-9, 4e-9), "v(n2)": (), "v(quiet)": ()})
    err = expect_failure(capsys, *ring_command(tmp_path, "10e-9,50e-9,100e-9"))
    assert "outside the run" in err


# CORE ALONE
def core_file(folder, stop=200e-9, settled=2.4e-3, swing=0.0):
    time = uniform_time(stop, step=50e-12)
    current = np.where(time < 20e-9, 1e-7, settled + 1.5e-3 * np.exp(-(time - 20e-9) / 10e-9))
    current = current + swing * np.sin(2 * np.pi * 2.2e9 * time)
    write_dat(folder / "core.dat", {"time": time, "i(vdrain)": current})


def core_command(folder):
    return ("core", "--dir", folder, "--settle", "150e-9", "--span", "20e-9")


def test_core_idle_current_of_settled_step(tmp_path, capsys):
    core_file(tmp_path)
    figures, _ = expect_figures(capsys, *core_command(tmp_path))
    assert figures["output_idle_ma"] == pytest.approx(2.4, abs=0.01)


def test_core_small_ripple_is_accepted(tmp_path, capsys):
    core_file(tmp_path, swing=20e-6)
    figures, _ = expect_figures(capsys, *core_command(tmp_path))
    assert figures["output_idle_ma"] == pytest.approx(2.4, abs=0.01)


def test_core_oscillation_is_refused(tmp_path, capsys):
    core_file(tmp_path, settled=9e-3, swing=40e-3)
    err = expect_failure(capsys, *core_command(tmp_path))
    assert "not a quiescent current" in err


def test_core_run_ending_before_the_window_is_refused(tmp_path, capsys):
    core_file(tmp_path, stop=160e-9)
    err = expect_failure(capsys, *core_command(tmp_path))
    assert "before the settled window" in err


def test_core_without_drain_current_is_refused(tmp_path, capsys):
    time = uniform_time(200e-9, step=50e-12)
    write_dat(tmp_path / "core.dat", {"time": time, "i(vsup)": np.full_like(time, -1e-3)})
    err = expect_failure(capsys, *core_command(tmp_path))
    assert "no column i(vdrain)" in err


# RUGGED
RUGGED_VSWR = 10.0
RUGGED_CURRENT = 0.08 * np.exp(0.3j)    # amperes at the carrier in the load resistor
HV_STRESS_PULSES = [("v(dh)", 22e-9, 5.0), ("v(gh)", 26e-9, -4.8)]
RUGGED_DEVICES = STRESS_DEVICES + "mk   hv  v(dk)  v(gk)  v(sk)  0\n"
RUGGED_NODES = STRESS_NODES + ("v(dk)", "v(gk)", "v(sk)")


def mismatch_impedance(degrees, vswr=RUGGED_VSWR):
    gamma = (vswr - 1) / (vswr + 1) * np.exp(1j * math.radians(degrees))
    return 50 * (1 + gamma) / (1 - gamma)


def wave(phasor, time, order=1):
    return np.real(phasor * np.exp(2j * np.pi * order * CARRIER * time))


def rugged_run(folder, degrees, pulses=(), current_sign=1.0, columns_left_out=()):
    time = uniform_time(40e-9)
    impedance = mismatch_impedance(degrees)
    resistor = impedance.real
    # the third harmonic is no part of the carrier power
    third = 0.02
    current = wave(RUGGED_CURRENT, time) + wave(third, time, 3)
    rfout = wave(impedance * RUGGED_CURRENT, time) + wave((resistor + 3j * impedance.imag) * third,
                                                          time, 3)
    columns = standard_run(time, rfout, vsup=1.9, isup=-0.025)
    nodes = {name: np.zeros_like(time) for name in RUGGED_NODES}
    nodes["v(sh)"] += 0.5
    nodes["v(gh)"] += 1.8
    for name, center, height in pulses:
        nodes[name] = nodes[name] + pulse(time, center, height)
    load = {"v(nload)": resistor * current, "i(vload)": current_sign * current}
    run = {**columns, **nodes, **load}
    for name in columns_left_out:
        del run[name]
    write_dat(folder / "rugged.dat", run)
    (folder / "test.devices").write_text(RUGGED_DEVICES)


def rugged_command(folder, degrees, vswr=RUGGED_VSWR):
    return ("rugged", "--dir", folder, "--freq", CARRIER, "--devices", folder / "test.devices",
            "--drain", "v(dh)", "--load-v", "v(nload)", "--load-i", "i(vload)",
            "--vswr", vswr, "--phase", degrees)


def test_carrier_phasor_of_a_shifted_cosine():
    time = uniform_time(10e-9)
    start = time[-1] - 10 / CARRIER
    volts = 0.7 * np.cos(2 * np.pi * CARRIER * (time - start) + 0.5)
    phasor = pameas.harmonic_phasor(time, volts, time[-1], CARRIER, 10)
    assert phasor.real == pytest.approx(0.7 * math.cos(0.5), abs=1e-4)
    assert phasor.imag == pytest.approx(0.7 * math.sin(0.5), abs=1e-4)


@pytest.mark.parametrize("degrees", [0, 45, 180, 270])
def test_rugged_load_power_dc_power_and_impedance(tmp_path, capsys, degrees):
    rugged_run(tmp_path, degrees, HV_STRESS_PULSES)
    figures, err = expect_figures(capsys, *rugged_command(tmp_path, degrees))
    impedance = mismatch_impedance(degrees)
    pload = abs(RUGGED_CURRENT) ** 2 * impedance.real / 2
    assert figures["pload_dbm"] == pytest.approx(10 * math.log10(pload / 1e-3), abs=0.01)
    assert figures["pdc_mw"] == pytest.approx(1.9 * 25, abs=0.01)
    assert figures["load_r_ohm"] == pytest.approx(impedance.real, rel=1e-3)
    assert figures["load_x_ohm"] == pytest.approx(impedance.imag, rel=1e-3, abs=0.01)
    assert f"reflection 0.8182 at {degrees:.2f} degrees" in err


@pytest.mark.parametrize("pulses, device", [
    ([("v(da)", 12e-9, 1.7), ("v(db)", 14e-9, 1.5)], "ma"),
    ([("v(da)", 12e-9, 1.5), ("v(db)", 14e-9, 1.7)], "mb"),
], ids=["worst_in_device_a", "worst_in_device_b"])
def test_rugged_stress_worst_device(tmp_path, capsys, pulses, device):
    rugged_run(tmp_path, 45, pulses + HV_STRESS_PULSES)
    figures, err = expect_figures(capsys, *rugged_command(tmp_path, 45))
    assert figures["lv_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["hv_ds_max_v"] == pytest.approx(4.5, abs=1e-3)
    assert figures["hv_g_max_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["drain_peak_v"] == pytest.approx(5.0, abs=1e-3)
    assert f"lv_max_v: 1.7000 V on {device} d-g" in err
    assert "hv_g_max_v: 3.5000 V on mh g-s at 26.000 ns in rugged.dat" in err


# mh (listed first) has 4.5 V drain to source and 3.5 V gate to source
@pytest.mark.parametrize("drain, gate, ds_worst, g_worst", [
    (4.0, 3.2, "4.5000 V on mh d-s", "3.5000 V on mh g-s"),
    (6.0, 5.0, "6.0000 V on mk d-s", "5.0000 V on mk g-s"),
], ids=["worst_in_first_hv_device", "worst_in_second_hv_device"])
def test_rugged_hv_worst_device(tmp_path, capsys, drain, gate, ds_worst, g_worst):
    pulses = [("v(dk)", 30e-9, drain), ("v(gk)", 30e-9, gate)]
    rugged_run(tmp_path, 135, HV_STRESS_PULSES + pulses)
    figures, err = expect_figures(capsys, *rugged_command(tmp_path, 135))
    assert figures["hv_ds_max_v"] == pytest.approx(float(ds_worst.split()[0]), abs=1e-3)
    assert figures["hv_g_max_v"] == pytest.approx(float(g_worst.split()[0]), abs=1e-3)
    assert f"hv_ds_max_v: {ds_worst}" in err
    assert f"hv_g_max_v: {g_worst}" in err


def test_rugged_load_of_another_phase_is_refused(tmp_path, capsys):
    # 315 degrees is 45 with the sign of the reactance swapped
    rugged_run(tmp_path, 45, HV_STRESS_PULSES)
    err = expect_failure(capsys, *rugged_command(tmp_path, 315))
    assert "reflects 0.8182 at 45.00 degrees, not 0.8182 at 315 degrees" in err


def test_rugged_load_of_another_vswr_is_refused(tmp_path, capsys):
    rugged_run(tmp_path, 45, HV_STRESS_PULSES)
    err = expect_failure(capsys, *rugged_command(tmp_path, 45, vswr=5))
    assert "reflects 0.8182 at 45.00 degrees, not 0.6667 at 45 degrees" in err


def test_rugged_reversed_load_current_is_refused(tmp_path, capsys):
    rugged_run(tmp_path, 90, HV_STRESS_PULSES, current_sign=-1.0)
    err = expect_failure(capsys, *rugged_command(tmp_path, 90))
    assert "i(vload) sign" in err


@pytest.mark.parametrize("column", ["i(vload)", "v(nload)", "v(gh)"])
def test_rugged_missing_column_is_refused(tmp_path, capsys, column):
    rugged_run(tmp_path, 135, HV_STRESS_PULSES, columns_left_out=[column])
    err = expect_failure(capsys, *rugged_command(tmp_path, 135))
    assert f"no column {column}" in err


def test_rugged_garbled_or_missing_file_is_refused(tmp_path, capsys):
    rugged_run(tmp_path, 0, HV_STRESS_PULSES)
    lines = (tmp_path / "rugged.dat").read_text().splitlines()
    (tmp_path / "rugged.dat").unlink()
    err = expect_failure(capsys, *rugged_command(tmp_path, 0))
    assert "cannot read" in err and "rugged.dat" in err

    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "rugged.dat").write_text("\n".join(lines) + "\n")
    err = expect_failure(capsys, *rugged_command(tmp_path, 0))
    assert "rugged.dat line 6" in err and "is not a number" in err


def test_rugged_phase_must_be_given(tmp_path, capsys):
    rugged_run(tmp_path, 0, HV_STRESS_PULSES)
    with pytest.raises(SystemExit) as stop:
        pameas.main([str(item) for item in rugged_command(tmp_path, "")])
    assert stop.value.code != 0
    assert "is not a number" in capsys.readouterr().err
