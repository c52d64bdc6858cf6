import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runfiles import write_dat
from test_pa_model import C_MID, more_mid_capacitance, with_mid_network

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import model_diff  # noqa: E402
import pameas  # noqa: E402
from pameas import MeasureError  # noqa: E402

KNOWN = with_mid_network((CASES / "model_known.params").read_text())
DIFF_BASE = (CASES / "model_diff_known.params").read_text()
DIFF_KNOWN = with_mid_network(DIFF_BASE, parities=model_diff.PARITIES)
MID_CASES = {
    "model_diff_mid_cap.params": with_mid_network(more_mid_capacitance(DIFF_BASE, C_MID),
                                                  parities=model_diff.PARITIES),
    "model_diff_mid_net.params": with_mid_network(DIFF_BASE, C_MID, parities=model_diff.PARITIES),
}
FULL = (1.8, 27.0, 2.44e9, "11")


# SYSTEMVERILOG TESTBENCH
@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("build") / "pa_model_diff_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(binary),
                    str(ROOT / "model" / "pa_model.sv"), str(ROOT / "tests" / "pa_model_diff_tb.sv")], check=True)
    return binary


def run_testbench(binary, folder, params, mid_cases=MID_CASES):
    (folder / "model_diff_known.params").write_text(params)
    for name, text in mid_cases.items():
        (folder / name).write_text(text)
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)


def test_known_answer(testbench, tmp_path):
    run = run_testbench(testbench, tmp_path, DIFF_KNOWN)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS pa_model_diff_tb" in run.stdout
    assert "FAIL" not in run.stdout


def test_parities_exchanged_fail_the_known_answer(testbench, tmp_path):
    swapped = (DIFF_KNOWN.replace("ydd_odd_re 2\n0.04 0.04", "ydd_odd_re 2\n0.1 0.1")
               .replace("ydd_even_re 2\n0.1 0.1", "ydd_even_re 2\n0.04 0.04"))
    assert swapped != DIFF_KNOWN
    run = run_testbench(testbench, tmp_path, swapped)
    assert "FAIL pa_model_diff_tb" in run.stdout


def test_mid_network_of_one_parity_fails_the_known_answer(testbench, tmp_path):
    wrong = dict(MID_CASES)
    wrong["model_diff_mid_net.params"] = with_mid_network(DIFF_BASE, {"odd": C_MID, "even": 0.0})
    run = run_testbench(testbench, tmp_path, DIFF_KNOWN, wrong)
    assert "FAIL pa_model_diff_tb" in run.stdout
    assert "FAIL MID network: Pout" in run.stdout


def test_mid_network_takes_each_parity(tmp_path):
    # 1 pF at the odd harmonics alone, then at the even ones alone
    results = []
    for odd, even in ((C_MID, 0.0), (0.0, C_MID)):
        text = with_mid_network(DIFF_BASE, {"odd": odd, "even": even})
        (tmp_path / "pa_model.params").write_text(text)
        results.append(model_bench.run_model(tmp_path, [FULL])[FULL]["pout_dbm"])
    assert abs(results[0] - results[1]) > 0.1


GARBLED = {
    "three halves": lambda text: text.replace("scalar halves 2", "scalar halves 3"),
    "no even MID admittance": lambda text: text.replace("array ymid_even_re 2\n0 0\n", ""),
    "no even drain admittance": lambda text: text.replace("array ydd_even_re 2\n0.1 0.1\n", ""),
    "short odd transfer": lambda text: text.replace("array hd_odd_re 2\n2 2", "array hd_odd_re 1\n2"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameter_file(testbench, tmp_path, case):
    garbled = GARBLED[case](DIFF_KNOWN)
    assert garbled != DIFF_KNOWN, f"the edit for {case} did not apply"
    run = run_testbench(testbench, tmp_path, garbled)
    assert run.returncode != 0, run.stdout
    assert "pa_model:" in run.stdout + run.stderr


def test_single_ended_tables_do_not_serve_two_halves(tmp_path):
    (tmp_path / "pa_model.params").write_text(KNOWN.replace("pipcasc_model\n",
                                                            "pipcasc_model\nscalar halves 2\n"))
    with pytest.raises(MeasureError, match="model failed"):
        model_bench.run_model(tmp_path, [FULL])
    assert "ydd_odd_re" in (tmp_path / "model.log").read_text()


def test_one_half_stated_reads_as_the_single_ended_stage(tmp_path):
    (tmp_path / "pa_model.params").write_text(KNOWN)
    plain = model_bench.run_model(tmp_path, [FULL])[FULL]
    (tmp_path / "pa_model.params").write_text(KNOWN.replace("pipcasc_model\n",
                                                            "pipcasc_model\nscalar halves 1\n"))
    stated = model_bench.run_model(tmp_path, [FULL])[FULL]
    assert stated == plain


def test_run_model_counts_both_halves_and_both_sources(tmp_path):
    # the testbench's hand answer at 1.8 V: 0.1192 A in each switch for a quarter period
    (tmp_path / "pa_model.params").write_text(DIFF_KNOWN)
    result = model_bench.run_model(tmp_path, [FULL])[FULL]
    series = 10.0 * 1000.0 / 1010.0
    current = series * 1.8 / (1 + series * (25.0 / 2 + 10.0 / 4))
    drain = 25.0 * current / 2 * 4 / 32 * math.sin(math.pi / 4) / math.sin(math.pi / 32)
    pout = (2 * drain) ** 2 / 100
    pdc = 1.8 * (2 * current / 4 + 2e-3) + 1.8 * 0.5e-3
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert result["pdc_mw"] == pytest.approx(pdc * 1e3, rel=1e-3)
    assert result["pae_pct"] == pytest.approx(100 * (pout - 2e-3) / pdc, abs=0.05)


# NETWORK RUNS
def network_file(folder, name, admittance, transfer, freq=None):
    freq = np.linspace(25e6, 40e9, 5) if freq is None else freq
    current = -admittance * np.ones(len(freq))
    rows = np.column_stack([freq, current.real, current.imag,
                            np.full(len(freq), transfer.real), np.full(len(freq), transfer.imag)])
    np.savetxt(folder / f"network_{name}.dat", rows)


def write_networks(folder):
    network_file(folder, "drain_odd", 0.03 - 0.02j, 1.0 - 0.7j)
    network_file(folder, "drain_even", 0.01 + 0.05j, -0.03 + 0.02j)
    network_file(folder, "gate_odd", -3e-4 + 1e-5j, 0j)
    network_file(folder, "gate_even", -2e-4, 0.01j)


def test_network_tables_name_each_parity(tmp_path):
    write_networks(tmp_path)
    params = model_bench.new_params()
    model_bench.network_tables(params, tmp_path, "feed_ohm 4.2\n", model_diff.PARITIES)
    arrays = params["array"]
    assert arrays["ydd_odd_re"] == pytest.approx([0.03] * 5)
    assert arrays["ydd_odd_im"] == pytest.approx([-0.02] * 5)
    assert arrays["ydd_even_im"] == pytest.approx([0.05] * 5)
    assert arrays["hd_odd_im"] == pytest.approx([-0.7] * 5)
    assert arrays["hd_even_re"] == pytest.approx([-0.03] * 5)
    assert arrays["ydg_odd_re"] == pytest.approx([-3e-4] * 5)
    assert arrays["ydg_even_re"] == pytest.approx([-2e-4] * 5)
    assert arrays["hg_even_im"] == pytest.approx([0.01] * 5)
    assert "ydd_re" not in arrays
    assert params["scalar"]["feed_ohm"] == 4.2
    assert params["grid"]["freq"][0] == 5


def test_network_runs_on_other_grids_are_refused(tmp_path):
    write_networks(tmp_path)
    network_file(tmp_path, "gate_even", 0j, 0j, freq=np.linspace(25e6, 20e9, 5))
    with pytest.raises(MeasureError, match="differ in frequency"):
        model_bench.network_tables(model_bench.new_params(), tmp_path, "feed_ohm 4.2\n",
                                   model_diff.PARITIES)


def test_missing_network_run_or_feed_is_refused(tmp_path):
    write_networks(tmp_path)
    with pytest.raises(MeasureError, match="no feed_ohm|fewer than 1"):
        model_bench.network_tables(model_bench.new_params(), tmp_path, "nothing\n",
                                   model_diff.PARITIES)
    (tmp_path / "network_drain_even.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.network_tables(model_bench.new_params(), tmp_path, "feed_ohm 4.2\n",
                                   model_diff.PARITIES)


def test_mid_tables_name_each_parity(tmp_path):
    freqs = np.linspace(25e6, 40e9, 5)
    for name, admittance in (("mid_odd", 0.01 - 0.03j), ("mid_even", 2e-4 + 0.004j)):
        current = -admittance * np.ones(len(freqs))
        np.savetxt(tmp_path / f"network_{name}.dat",
                   np.column_stack([freqs, current.real, current.imag]))
    params = model_bench.new_params()
    params["grid"]["freq"] = model_bench.uniform_grid(freqs, "network frequencies")
    model_bench.mid_tables(params, tmp_path, "mid_dc_siemens 0\n", model_diff.PARITIES)
    arrays = params["array"]
    assert arrays["ymid_odd_re"] == pytest.approx([0.01] * 5)
    assert arrays["ymid_odd_im"] == pytest.approx([-0.03] * 5)
    assert arrays["ymid_even_re"] == pytest.approx([2e-4] * 5)
    assert arrays["ymid_even_im"] == pytest.approx([0.004] * 5)
    assert "ymid_re" not in arrays
    (tmp_path / "network_mid_even.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.mid_tables(params, tmp_path, "mid_dc_siemens 0\n", model_diff.PARITIES)


def test_mid_deck_gives_each_half_its_share(tmp_path, monkeypatch):
    # 200 ohm from MIDA to MIDB and 1 pF from each to VSS in place of pa_diff_midnet: per
    # half 100 ohm and 1 pF in antiphase, 1 pF alone in phase, and nothing at DC
    (tmp_path / "model").mkdir()
    (tmp_path / "cells").mkdir()
    deck = "network_mid_diff_ac.sp"
    (tmp_path / "model" / deck).write_text((ROOT / "model" / deck).read_text())
    (tmp_path / "cells" / "pa_diff_midnet.spice").write_text(
        ".subckt pa_diff_midnet MIDA MIDB VSS\nrab MIDA MIDB 200\nca MIDA VSS 1p\n"
        "cb MIDB VSS 1p\n.ends pa_diff_midnet\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    model_bench.run_jobs([((deck[:-3],), folder, "11")], env)
    freqs = np.linspace(25e6, 40e9, 1600)
    params = model_bench.new_params()
    params["grid"]["freq"] = model_bench.uniform_grid(freqs, "network frequencies")
    model_bench.mid_tables(params, folder, (folder / "mid_dc.txt").read_text(),
                           model_diff.PARITIES)
    arrays = params["array"]
    susceptance = 2 * np.pi * freqs * 1e-12
    assert arrays["ymid_odd_re"] == pytest.approx(np.full(1600, 0.01), rel=1e-6)
    assert arrays["ymid_odd_im"] == pytest.approx(susceptance, rel=1e-6)
    assert arrays["ymid_even_re"] == pytest.approx(np.zeros(1600), abs=1e-12)
    assert arrays["ymid_even_im"] == pytest.approx(susceptance, rel=1e-6)
    assert params["scalar"]["gmid_dc"] == pytest.approx(0.0, abs=1e-12)


# DRIVE RUN
FREQ = 2.44e9
RELEASE = 20e-9
ONSET = 60e-9


def drive_run(folder, drivers=(-2e-3, -3e-3), stop=160e-9):
    time = np.linspace(0.0, stop, int(round(stop / 5e-12)) + 1)
    on = time >= ONSET
    shape = np.ones_like(time)
    tap, bias = -40e-3, -1e-3
    columns = {
        "time": time,
        "v(rfout)": np.where(on, 2.0 * np.sin(2 * np.pi * FREQ * (time - ONSET)), 0.0),
        "v(vsup)": 1.8 * shape,
        "i(vsup)": (tap + sum(drivers) + bias) * shape,
        "i(vpin)": np.where(time < RELEASE, 7e-6, 0.05),
        "v(xdut.g1a)": 0.7 + 0.5 * np.sin(2 * np.pi * FREQ * time),
        "@l.xdut.xout.xlt.l1[i]": tap * shape,
        "@l.xdut.xlda.l1[i]": drivers[0] * shape,
        "@l.xdut.xldb.l1[i]": drivers[1] * shape,
    }
    write_dat(folder / "drive_tran.dat", columns)


def test_drive_run_sums_both_drivers(tmp_path):
    drive_run(tmp_path)
    drive = model_bench.drive_parameters(tmp_path, **model_diff.DRIVE_COLUMNS)
    assert drive["i_out"] == pytest.approx(40e-3, rel=1e-6)
    assert drive["i_drv"] == pytest.approx(5e-3, rel=1e-6)
    assert drive["i_bias"] == pytest.approx(1e-3, rel=1e-4)
    assert drive["i_pd"] == pytest.approx(7e-6, rel=1e-6)
    assert drive["wake_ns"] == pytest.approx((ONSET - RELEASE) * 1e9, abs=2.0 / FREQ * 1e9)
    assert drive["pout_dbm"] == pytest.approx(10 * math.log10(4 / 100 / 1e-3), abs=0.01)
    assert max(drive["g1"]) == pytest.approx(1.2, abs=0.01)


def test_drive_run_without_a_driver_coil_is_refused(tmp_path):
    drive_run(tmp_path)
    path = tmp_path / "drive_tran.dat"
    path.write_text(path.read_text().replace("@l.xdut.xldb.l1[i]", "@l.xdut.xld.l1[i] "))
    with pytest.raises(MeasureError, match=r"no column @l.xdut.xldb.l1\[i\]"):
        model_bench.drive_parameters(tmp_path, **model_diff.DRIVE_COLUMNS)


def test_unsettled_drive_run_is_refused(tmp_path):
    drive_run(tmp_path, stop=80e-9)
    with pytest.raises(MeasureError, match="not settled|0 W"):
        model_bench.drive_parameters(tmp_path, **model_diff.DRIVE_COLUMNS)


# JOBS AND BAND RUNS
def test_band_runs_only_at_the_compare_corner(tmp_path):
    jobs = model_diff.jobs_for(tmp_path, compare=False)
    assert [folder.name for _, folder, _ in jobs] == ["m1", "m2", "ac", "drive"]
    jobs = model_diff.jobs_for(tmp_path, compare=True)
    assert [folder.name for _, folder, _ in jobs][4:] == ["band_2405", "band_2440", "band_2480"]
    for decks, folder, code in jobs[4:]:
        assert decks == ("band_diff_tran",)
        assert code == "11"
    text = (tmp_path / "band_2480" / model_diff.BAND_FREQ).read_text()
    assert text == ".param freq=2.48e+09\n"


def settled_band(folder, freq, amplitude):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0.0, 80e-9, 16001)
    columns = {"time": time, "v(rfout)": amplitude * np.sin(2 * np.pi * freq * time),
               "v(vsup)": np.full(time.size, 1.8), "i(vsup)": np.full(time.size, -0.05),
               "i(vpin)": np.full(time.size, 0.05)}
    write_dat(folder / model_diff.BAND_DATA, columns)


def test_transistor_band_reads_each_folder(tmp_path):
    for freq, amplitude in zip(model_diff.BAND, (1.0, 2.0, 0.5)):
        settled_band(model_diff.band_folder(tmp_path, freq), freq, amplitude)
    pout = model_bench.transistor_band(tmp_path, f"band_{{tag}}/{model_diff.BAND_DATA}")
    expected = [10 * math.log10(a * a / 100 / 1e-3) for a in (1.0, 2.0, 0.5)]
    assert [pout[freq] for freq in model_diff.BAND] == pytest.approx(expected, abs=0.01)
    (model_diff.band_folder(tmp_path, 2.44e9) / model_diff.BAND_DATA).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.transistor_band(tmp_path, f"band_{{tag}}/{model_diff.BAND_DATA}")


# FIGURES
def results_of(pouts, paes, vdd=1.8, temp=27.0):
    results = {}
    for supply in (1.7, vdd):
        for freq, pout, pae in zip(model_diff.BAND, pouts[supply], paes[supply]):
            results[(supply, temp, freq, "11")] = {"pout_dbm": pout, "pae_pct": pae,
                                                   "pdc_mw": 90.0 + supply, "h2_dbc": -50.0,
                                                   "h3_dbc": -40.0, "wake_ns": 60.0}
    return results


@pytest.mark.parametrize("reverse", [False, True])
def test_model_figures_take_the_worst_in_either_order(reverse):
    pouts = {1.7: [13.0, 12.2, 12.6], 1.8: [14.0, 13.5, 13.1]}
    paes = {1.7: [30.0, 28.0, 29.0], 1.8: [27.5, 31.0, 30.0]}
    if reverse:
        pouts = {supply: values[::-1] for supply, values in pouts.items()}
        paes = {supply: values[::-1] for supply, values in paes.items()}
    figures, model = model_diff.model_figures(results_of(pouts, paes), 1.8, 27.0)
    figures = dict(figures)
    assert figures["model_pout_1v7_dbm"] == 12.2
    assert figures["model_pout_dbm"] == 13.1
    assert figures["model_pae_pct"] == 27.5
    assert figures["model_pdc_mw"] == pytest.approx(91.8)
    assert sorted(model.values()) == [13.1, 13.5, 14.0]


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_diff.main([]) == 1
