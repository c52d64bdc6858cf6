import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from runfiles import CASES, ROOT, load_script, write_dat

SCRIPT = ROOT / "extra/datasheet_meas.py"
meas = load_script(SCRIPT, "datasheet_meas")

CARRIER = 2.44e9
PERIOD = 1 / CARRIER


# SIGNALS
def uniform_time(cycles, steps=400):
    return np.linspace(0.0, cycles * PERIOD, cycles * steps + 1)


def phasor(time, amplitude):
    return np.real(amplitude * np.exp(2j * np.pi * CARRIER * time))


def switched_drain(time, low=0.3, high=2.5, bump=1.0, capacitance=1e-12, r_on=1e3):
    # The gate is above threshold exactly for the first and last quarter of each cycle. While
    # on, the drain ramps from high down to low into r_on; while off, it rises from low to
    # high with a bump on top, into capacitance only. A large r_on keeps the current step at
    # each edge small against the sampling.
    gate = 0.7 + 0.6 * np.cos(2 * np.pi * CARRIER * time)
    share = np.mod(time / PERIOD + 0.25, 1.0)
    on = share < 0.5
    x_on = share / 0.5
    x_off = (share - 0.5) / 0.5
    drain = np.where(on, high + (low - high) * x_on,
                     low + (high - low) * x_off + bump * np.sin(np.pi * x_off))
    slope_off = ((high - low) + bump * np.pi * np.cos(np.pi * x_off)) / (0.5 * PERIOD)
    current = np.where(on, drain / r_on, capacitance * slope_off)
    return gate, drain, current


def switch_trace(cycles=12, **shape):
    time = uniform_time(cycles)
    gate, drain, current = switched_drain(time, **shape)
    zero = np.zeros_like(time)
    columns = {"time": time, meas.DIE_GROUND: zero, meas.DRAIN: drain, meas.GATE: gate,
               meas.COIL_COLUMNS["lf"]: -0.75 * current, meas.COIL_COLUMNS["lx"]: -0.25 * current,
               meas.ROUTING: zero, meas.FEEDBACK[0]: zero, meas.FEEDBACK[1]: zero,
               meas.MID: zero, meas.COIL_COLUMNS["lmid"]: zero, meas.MID_ROUTING: zero}
    return meas.pameas.Trace(columns, "synthetic")


# SWITCH PAIR
def test_switch_pair_splits_on_and_off_energy():
    low, high, capacitance, r_on = 0.3, 2.5, 1e-12, 1e3
    switch = meas.switch_pair(switch_trace(), 0.7, CARRIER)
    on_watts = (high ** 2 + high * low + low ** 2) / 3 / r_on * 0.5
    off_watts = 0.5 * capacitance * (high ** 2 - low ** 2) * CARRIER
    assert switch["on_w"] == pytest.approx(on_watts, rel=1e-2)
    assert switch["off_w"] == pytest.approx(off_watts, rel=1e-2)
    assert switch["total_w"] == pytest.approx(on_watts + off_watts, rel=1e-2)
    assert switch["turnoff_v"] == pytest.approx(low, abs=2e-3)
    assert switch["turnon_v"] == pytest.approx(high, abs=2e-3)
    assert switch["rise_f"] == pytest.approx(capacitance, rel=5e-3)
    assert switch["fall_f"] == pytest.approx(capacitance, rel=5e-3)


def test_switch_pair_reads_the_drain_against_die_ground():
    trace = switch_trace()
    base = meas.switch_pair(trace, 0.7, CARRIER)
    trace[meas.DIE_GROUND] = np.full_like(trace["time"], 0.1)
    trace[meas.DRAIN] = trace[meas.DRAIN] + 0.1
    trace[meas.GATE] = trace[meas.GATE] + 0.1
    shifted = meas.switch_pair(trace, 0.7, CARRIER)
    assert shifted["total_w"] == pytest.approx(base["total_w"], rel=1e-9)


def test_switch_pair_takes_off_the_power_out_of_mid():
    # 0.4 V on MID and 5 mA out of it through the coil, 1 mA through the route: 2.4 mW
    # leaves the core at MID, whatever the gate does
    trace = switch_trace()
    base = meas.switch_pair(trace, 0.7, CARRIER)
    trace[meas.MID] = np.full_like(trace["time"], 0.4)
    trace[meas.COIL_COLUMNS["lmid"]] = np.full_like(trace["time"], 5e-3)
    trace[meas.MID_ROUTING] = np.full_like(trace["time"], 1e-3)
    shifted = meas.switch_pair(trace, 0.7, CARRIER)
    assert shifted["total_w"] == pytest.approx(base["total_w"] - 2.4e-3, rel=1e-6)
    assert shifted["on_w"] == pytest.approx(base["on_w"] - 1.2e-3, rel=1e-3)
    assert shifted["off_w"] == pytest.approx(base["off_w"] - 1.2e-3, rel=1e-3)


def test_switch_pair_refuses_a_gate_that_never_switches():
    trace = switch_trace()
    with pytest.raises(meas.MeasureError, match="switching cycles"):
        meas.switch_pair(trace, 2.0, CARRIER)


# INPUT AND LOAD
def test_input_match_gives_impedance_power_and_return_loss():
    time = uniform_time(45)
    impedance = 100 - 30j
    volts = 0.4 * np.exp(0.3j)
    amps = volts / impedance
    trace = meas.pameas.Trace({"time": time, "v(rfin)": phasor(time, volts),
                               "i(vrf)": -phasor(time, amps)}, "synthetic")
    found, delivered = meas.input_match(trace, CARRIER)
    assert found == pytest.approx(impedance, rel=1e-4)
    assert delivered == pytest.approx(0.5 * (volts * np.conj(amps)).real, rel=1e-4)
    gamma = abs((impedance - 50) / (impedance + 50))
    assert meas.reflection_db(found) == pytest.approx(20 * math.log10(gamma), abs=1e-3)
    assert meas.reflection_db(150 + 0j) == pytest.approx(-6.0206, abs=1e-3)


def load_table(tmp_path, network=40 + 30j, feed=10 + 60j, drop=None):
    freq = np.array([2.405e9, 2.44e9, 2.48e9])
    volts = np.full(3, 1 + 0j)
    columns = {"frequency": freq, "v(load_d)": volts,
               "i(vload_drive)": -volts / network, "i(l.xload.xlf.l1)": volts / feed}
    if drop:
        del columns[drop]
    write_dat(tmp_path / "load.dat", columns)
    return meas.pameas.read_table(tmp_path / "load.dat")


def test_drain_load_separates_the_feed(tmp_path):
    network, series = meas.drain_load(load_table(tmp_path), CARRIER)
    assert network == pytest.approx(40 + 30j, rel=1e-9)
    assert series == pytest.approx(1 / (1 / (40 + 30j) - 1 / (10 + 60j)), rel=1e-9)


def test_drain_load_refuses_a_missing_frequency(tmp_path):
    with pytest.raises(meas.MeasureError, match="no point at"):
        meas.drain_load(load_table(tmp_path), 2.45e9)


def test_class_e_arithmetic():
    switch = {"rise_f": 1e-12, "fall_f": 0.8e-12, "turnon_v": 2.0, "turnoff_v": 0.3,
              "peak_v": 3.0, "min_v": 0.2, "threshold_v": 0.7}
    figures = dict(meas.class_e(switch, 50.0, CARRIER, 1.7))
    omega = 2 * math.pi * CARRIER
    assert figures["c_zvs_max_pf"] == pytest.approx(0.685 / (omega * 50) * 1e12)
    assert figures["r_zvs_ohm"] == pytest.approx(0.685 / (omega * 1e-12))
    assert figures["pout_zvs_rfc_mw"] == pytest.approx(
        0.5768 * 1.7 ** 2 / figures["r_zvs_ohm"] * 1e3)
    assert figures["switch_turnon_calc_mw"] == pytest.approx(0.5 * 1e-12 * 4 * CARRIER * 1e3)
    assert figures["c_peak_pf"] == pytest.approx(0.8)


# COMMAND LINE
def run_script(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT,
                          capture_output=True, text=True)


def test_s11_known_answer(tmp_path):
    freq = np.linspace(2.405e9, 2.48e9, 16)
    write_dat(tmp_path / "s11.dat", {"frequency": freq, "S_1_1": np.full(16, 0.1j)})
    result = run_script("s11", "--dir", tmp_path, "--freqs", "2.405e9,2.44e9,2.48e9")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"s11_2405_db", "s11_2440_db", "s11_2480_db"}
    assert all(float(value) == pytest.approx(-20.0, abs=1e-6) for value in figures.values())


def test_s11_missing_file_fails(tmp_path):
    result = run_script("s11", "--dir", tmp_path, "--freqs", "2.44e9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_budget_missing_data_fails(tmp_path):
    shutil.copy(CASES / "datasheet_elements.txt", tmp_path / "elements.txt")
    result = run_script("budget", "--dir", tmp_path, "--freq", "2.44e9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "budget.dat" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("datasheet_elements_missing.txt", "lacks m1_vth"),
    ("datasheet_elements_garbled.txt", "is not a number"),
])
def test_garbled_elements_are_refused(case, message):
    with pytest.raises(meas.MeasureError, match=message):
        meas.read_elements(CASES / case)


def test_elements_are_read():
    values = meas.read_elements(CASES / "datasheet_elements.txt")
    assert values["lf"] == pytest.approx(6.74563)
    assert values["m1_vth"] == pytest.approx(0.707854)
