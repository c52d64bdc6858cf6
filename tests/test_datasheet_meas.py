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


# DIFFERENTIAL BUDGET
def on_off_watts(low, high, capacitance=1e-12, r_on=1e3):
    return ((high ** 2 + high * low + low ** 2) / 3 / r_on * 0.5,
            0.5 * capacitance * (high ** 2 - low ** 2) * CARRIER)


def diff_trace(cycles=12, high_a=2.5, high_b=2.0):
    # Half B switches half a cycle after half A. Each half's drain current reaches its D pin
    # through its balun winding (three quarters) and its routing capacitor (one quarter).
    # Winding lpb and the trap coil ldm enter DB, so their currents at B carry the other sign.
    time = uniform_time(cycles)
    zero = np.zeros_like(time)
    columns = {name: zero for name in meas.DIFF.columns()}
    columns["time"] = time
    half_a, half_b = meas.DIFF.halves
    for half, high, shift, sign in ((half_a, high_a, 0.0, 1), (half_b, high_b, 0.5 * PERIOD, -1)):
        gate, drain, current = switched_drain(time - shift, high=high)
        columns[half.gate] = gate
        columns[half.drain] = drain
        winding = meas.DIFF_COILS["lpa" if sign > 0 else "lpb"]
        columns[winding] = -sign * 0.75 * current
        columns[f"@c.xdut.xroute.cd{half.label.lower()}[i]"] = -0.25 * current
    return meas.pameas.Trace(columns, "synthetic")


def test_diff_halves_read_their_own_pins():
    half_a, half_b = meas.DIFF.halves
    assert (half_a.drain, half_a.gate, half_a.ground) == (
        "v(xdut.da)", "v(xdut.g1a)", "v(xdut.vssa)")
    assert (half_b.drain, half_b.mid, half_b.ground) == (
        "v(xdut.db)", "v(xdut.midb)", "v(xdut.vssb)")
    assert dict(half_a.drain_out)["i(l.xdut.xout.xbal.lpa)"] == 1
    assert dict(half_b.drain_out)["i(l.xdut.xout.xbal.lpb)"] == -1
    assert dict(half_b.drain_out)["@c.xdut.xout.xbal.cwb[i]"] == 1


def test_diff_switch_pairs_follow_their_halves():
    trace = diff_trace()
    half_a, half_b = meas.DIFF.halves
    first = meas.switch_pair(trace, 0.7, CARRIER, half=half_a)
    second = meas.switch_pair(trace, 0.7, CARRIER, half=half_b)
    for switch, high in ((first, 2.5), (second, 2.0)):
        on_watts, off_watts = on_off_watts(0.3, high)
        assert switch["on_w"] == pytest.approx(on_watts, rel=1e-2)
        assert switch["off_w"] == pytest.approx(off_watts, rel=1e-2)
        assert switch["turnon_v"] == pytest.approx(high, abs=2e-3)


def test_diff_mid_coil_leaves_one_half_and_enters_the_other():
    # 5 mA from MIDA to MIDB at 0.4 V on both: 2 mW leaves half A and enters half B
    trace = diff_trace()
    half_a, half_b = meas.DIFF.halves
    base = [meas.switch_pair(trace, 0.7, CARRIER, half=half)["total_w"] for half in (half_a, half_b)]
    trace[half_a.mid] = np.full_like(trace["time"], 0.4)
    trace[half_b.mid] = np.full_like(trace["time"], 0.4)
    trace[meas.DIFF_COILS["lmid"]] = np.full_like(trace["time"], 5e-3)
    shifted = [meas.switch_pair(trace, 0.7, CARRIER, half=half)["total_w"]
               for half in (half_a, half_b)]
    assert shifted[0] == pytest.approx(base[0] - 2e-3, rel=1e-6)
    assert shifted[1] == pytest.approx(base[1] + 2e-3, rel=1e-6)


def budget_trace(high_a=2.5, high_b=2.0):
    # 90 cycles, so that the settling check finds its earlier window
    trace = diff_trace(cycles=90, high_a=high_a, high_b=high_b)
    time = trace["time"]
    half_a, half_b = meas.DIFF.halves

    def steady(value):
        return np.full_like(time, value)

    def carrier(amplitude, order=1):
        return amplitude * np.cos(2 * np.pi * order * CARRIER * time)

    trace["v(rfout)"] = carrier(1.0) + carrier(0.1, 2)
    trace["v(vsup)"] = steady(1.8)
    trace["i(vsup)"] = steady(-50.1e-3)
    trace["i(vpin)"] = steady(50e-3)
    trace["v(vdd)"] = steady(1.79)
    for name, amplitude in (("lpa", 0.2), ("ls", 0.3), ("ldm", 0.05), ("ltrap", 0.02),
                            ("lmid", 0.04), ("lda", 0.03), ("ldb", 0.01), ("lina", 0.01)):
        column = meas.DIFF_COILS[name]
        trace[column] = trace[column] + carrier(amplitude)
    # the routing capacitors take the carrier that lpa and ldm add, so both D pins keep
    # their current
    trace["@c.xdut.xroute.cda[i]"] = trace["@c.xdut.xroute.cda[i]"] - carrier(0.25)
    trace["@c.xdut.xroute.cdb[i]"] = trace["@c.xdut.xroute.cdb[i]"] + carrier(0.05)
    trace[meas.DIFF_COILS["lt"]] = steady(-40e-3)
    trace["@r.xdut.xrda.rhead[i]"] = steady(3e-3)
    trace["@r.xdut.xrdb.rhead[i]"] = steady(1e-3)
    trace[half_a.feedback[0]] = steady(1e-3)
    trace[meas.DIFF_COILS["lpa"]] = trace[meas.DIFF_COILS["lpa"]] - 1e-3
    trace[meas.DAMPING[0]] = steady(1e-3)
    trace["i(lgnd)"] = carrier(0.2)
    trace["i(lrfgnd)"] = carrier(0.1)
    trace["i(l.xdut.lvssa)"] = steady(20e-3)
    trace["v(rfinp)"] = carrier(0.4)
    trace["i(vrfp)"] = -carrier(0.4 / 100)
    trace["v(rfinn)"] = -carrier(0.4)
    trace["i(vrfn)"] = carrier(0.4 / 100)
    return trace


def test_diff_budget_known_answer():
    elements = meas.read_elements(CASES / "datasheet_diff_elements.txt", meas.DIFF.elements)
    figures = dict(meas.budget(budget_trace(), elements, CARRIER, 2e-3, meas.DIFF)[0])

    def coil(name, amplitude):
        return elements[name] * amplitude ** 2 / 2 * 1e3

    on_a, off_a = on_off_watts(0.3, 2.5)
    on_b, off_b = on_off_watts(0.3, 2.0)
    pdc = 1.8 * 50.1
    # the winding lpa also carries 1 mA of DC to the feedback, and the tap coil 40 mA
    expected = {
        "pdc_mw": pdc,
        "budget_pout_mw": 10.0,
        "budget_harmonics_mw": 0.1,
        "budget_switch_on_mw": (on_a + on_b) * 1e3,
        "budget_switch_off_mw": (off_a + off_b) * 1e3,
        "budget_balun_secondary_mw": coil("ls", 0.3),
        "budget_lt_mw": elements["lt"] * 40e-3 ** 2 * 1e3,
        "budget_ldm_mw": coil("ldm", 0.05),
        "budget_ltrap_mw": coil("ltrap", 0.02),
        "budget_lmid_mw": coil("lmid", 0.04),
        "budget_ld_mw": coil("lda", 0.03) + coil("ldb", 0.01),
        "budget_driver_mw": 1.79 * 4 - coil("lda", 0.03) - coil("ldb", 0.01),
        "budget_bias_mw": 1.79 * (50 - 4 - 40) + 1.8 * 0.1,
        "budget_feedback_mw": (0.3 + 2.5) / 2 + 1 / math.pi,
        "budget_damping_mw": 1.79,
        "budget_bonds_mw": (0.1 * 50e-3 ** 2 + 0.05 * 0.2 ** 2 / 2 + 0.1 * 0.1 ** 2 / 2) * 1e3,
        "budget_strap_mw": 0.075 * 20e-3 ** 2 * 1e3,
        "lin_mw": coil("lina", 0.01),
        "pin_delivered_mw": 1.6,
        "pout_dbm": 10.0,
        "pae_pct": 100 * (10 - 2) / pdc,
        "zin_real_a_ohm": 100.0,
        "zin_real_b_ohm": 100.0,
        "drain_turnon_a_v": 2.5,
        "drain_turnon_b_v": 2.0,
    }
    # the switch edges fall between samples, which costs the split about 1 %
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-2, abs=1e-4), name
    assert figures["budget_balun_primary_mw"] > coil("lpa", 0.2)
    parts = [value for name, value in figures.items()
             if name.startswith("budget_") and name.endswith("_mw") and name != "budget_residual_mw"]
    assert figures["budget_residual_mw"] == pytest.approx(pdc - sum(parts), rel=1e-9)
    assert figures["budget_residual_pct"] == pytest.approx(
        100 * figures["budget_residual_mw"] / pdc, rel=1e-9)


def test_diff_budget_sums_both_halves_in_either_order():
    elements = meas.read_elements(CASES / "datasheet_diff_elements.txt", meas.DIFF.elements)
    one = dict(meas.budget(budget_trace(2.5, 2.0), elements, CARRIER, 2e-3, meas.DIFF)[0])
    other = dict(meas.budget(budget_trace(2.0, 2.5), elements, CARRIER, 2e-3, meas.DIFF)[0])
    for name in ("budget_switch_on_mw", "budget_switch_off_mw", "switch_pair_mw"):
        assert one[name] == pytest.approx(other[name], rel=1e-3), name
    assert one["drain_turnon_a_v"] == pytest.approx(other["drain_turnon_b_v"], abs=2e-3)
    assert one["drain_turnon_b_v"] == pytest.approx(other["drain_turnon_a_v"], abs=2e-3)
    assert one["switch_pair_a_mw"] == pytest.approx(other["switch_pair_b_mw"], rel=1e-2)
    assert one["switch_pair_b_mw"] == pytest.approx(other["switch_pair_a_mw"], rel=1e-2)
    assert one["switch_pair_a_mw"] != pytest.approx(one["switch_pair_b_mw"], rel=1e-2)


def test_diff_elements_are_read_and_checked():
    values = meas.read_elements(CASES / "datasheet_diff_elements.txt", meas.DIFF.elements)
    assert values["lpa"] == pytest.approx(2.75957)
    assert values["strapb"] == pytest.approx(0.075)
    with pytest.raises(meas.MeasureError, match="lacks lpa"):
        meas.read_elements(CASES / "datasheet_elements.txt", meas.DIFF.elements)


def test_budget_diff_command_line(tmp_path):
    trace = budget_trace()
    columns = {"time": trace["time"]}
    columns.update((name, trace[name]) for name in meas.DIFF.columns() if name != "time")
    write_dat(tmp_path / "diff_budget.dat", columns)
    shutil.copy(CASES / "datasheet_diff_elements.txt", tmp_path / "elements.txt")
    result = run_script("budget-diff", "--dir", tmp_path, "--freq", "2.44e9")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["budget_pout_mw"] == pytest.approx(10.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * 8 / (1.8 * 50.1), rel=1e-3)
    parts = [value for name, value in figures.items()
             if name.startswith("budget_") and name.endswith("_mw") and name != "budget_residual_mw"]
    assert figures["budget_residual_mw"] == pytest.approx(figures["pdc_mw"] - sum(parts),
                                                          abs=2e-3)


@pytest.mark.parametrize("drop, message", [
    ("data", "diff_budget.dat"),
    ("column", "no column i(l.xdut.xout.xbal.lpb)"),
    ("elements", "elements.txt"),
])
def test_budget_diff_missing_input_fails(tmp_path, drop, message):
    trace = diff_trace(cycles=20)
    columns = {"time": trace["time"]}
    columns.update((name, trace[name]) for name in meas.DIFF.columns()
                   if name != "time" and not (drop == "column" and name.endswith("xbal.lpb)")))
    if drop != "data":
        write_dat(tmp_path / "diff_budget.dat", columns)
    if drop != "elements":
        shutil.copy(CASES / "datasheet_diff_elements.txt", tmp_path / "elements.txt")
    result = run_script("budget-diff", "--dir", tmp_path, "--freq", "2.44e9")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
