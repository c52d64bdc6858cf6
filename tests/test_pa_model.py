import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from pameas import MeasureError  # noqa: E402

C_MID = 1e-12                 # pa_model_tb.sv


# PARAMETER SETS
def with_mid_network(text, capacitance=0.0, parities=("",)):
    """The parameter set with a MID network that is a pure capacitance, open at DC, one value
    for every parity or a value for each."""
    if not isinstance(capacitance, dict):
        capacitance = dict.fromkeys(parities, capacitance)
    count, start, step = re.search(r"(?m)^grid freq (\S+) (\S+) (\S+)$", text).groups()
    freqs = [float(start) + index * float(step) for index in range(int(count))]
    lines = ["scalar gmid_dc 0"]
    for parity, value in capacitance.items():
        tag = f"_{parity}" if parity else ""
        lines += [f"array ymid{tag}_re {len(freqs)}", " ".join("0" for _ in freqs),
                  f"array ymid{tag}_im {len(freqs)}",
                  " ".join(f"{2 * math.pi * freq * value:.12e}" for freq in freqs)]
    body = text.rstrip()
    assert body.endswith("\nend")
    return body[:-3] + "\n".join(lines) + "\nend\n"


def more_mid_capacitance(text, capacitance):
    old = "array cmid 2\n1e-18 1e-18\n"
    assert old in text
    value = 1e-18 + capacitance
    return text.replace(old, f"array cmid 2\n{value:.12e} {value:.12e}\n")


BASE = (CASES / "model_known.params").read_text()
KNOWN = with_mid_network(BASE)
MID_CASES = {"model_mid_cap.params": with_mid_network(more_mid_capacitance(BASE, C_MID)),
             "model_mid_net.params": with_mid_network(BASE, C_MID)}


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("build") / "pa_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(binary),
                    str(ROOT / "model" / "pa_model.sv"), str(ROOT / "tests" / "pa_model_tb.sv")], check=True)
    return binary


def run_testbench(binary, folder, params, mid_cases=MID_CASES):
    if params is not None:
        (folder / "model_known.params").write_text(params)
    for name, text in mid_cases.items():
        (folder / name).write_text(text)
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)


# SYSTEMVERILOG TESTBENCH
def test_known_answer(testbench, tmp_path):
    run = run_testbench(testbench, tmp_path, KNOWN)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS pa_model_tb" in run.stdout
    assert "FAIL" not in run.stdout


def test_missing_parameter_file(testbench, tmp_path):
    run = run_testbench(testbench, tmp_path, None)
    assert run.returncode != 0
    assert "cannot open" in run.stdout + run.stderr


@pytest.mark.parametrize("scale", [0.0, 2.0, -1.0])
def test_other_mid_network_fails_the_known_answer(testbench, tmp_path, scale):
    wrong = dict(MID_CASES)
    wrong["model_mid_net.params"] = with_mid_network(BASE, scale * C_MID)
    run = run_testbench(testbench, tmp_path, KNOWN, wrong)
    assert "FAIL pa_model_tb" in run.stdout
    assert "FAIL MID network: Pout" in run.stdout


GARBLED = {
    "short array": lambda text: text.replace("1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 ",
                                             "1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 ", 1),
    "word in an array": lambda text: text.replace("0.02 0.02", "0.02 abc", 1),
    "unknown line": lambda text: text.replace("scalar wake_ns 40", "scaler wake_ns 40"),
    "missing scalar": lambda text: text.replace("scalar i_bias 0.5e-3\n", ""),
    "no end line": lambda text: text.replace("\nend\n", "\n"),
    "wrong first line": lambda text: text.replace("pipcasc_model", "model", 1),
    "grid and table disagree": lambda text: text.replace("grid mid1 5 0 0.5", "grid mid1 4 0 0.5"),
    "name given twice": lambda text: text.replace("scalar i_pd 5e-6", "scalar i_pd 5e-6\nscalar i_pd 5e-6"),
    "falling grid": lambda text: text.replace("grid band 2 2e9 1e9", "grid band 2 2e9 -1e9"),
    "no gate capacitance": lambda text: text.replace("array cgate 2\n1e-18 1e-18\n", ""),
    "no MID admittance": lambda text: re.sub(r"array ymid_im 2\n.*\n", "", text),
    "no DC conductance at MID": lambda text: text.replace("scalar gmid_dc 0\n", ""),
    "short MID admittance": lambda text: text.replace("array ymid_re 2\n0 0", "array ymid_re 1\n0"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_parameter_file(testbench, tmp_path, case):
    garbled = GARBLED[case](KNOWN)
    assert garbled != KNOWN, f"the edit for {case} did not apply"
    run = run_testbench(testbench, tmp_path, garbled)
    assert run.returncode != 0, run.stdout
    assert "pa_model:" in run.stdout + run.stderr


def test_model_run_refuses_garbled_points(tmp_path):
    binary = tmp_path / "model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "pa_model.sv"),
                    str(ROOT / "model" / "model_run.sv")], check=True)
    (tmp_path / "pa_model.params").write_text(KNOWN)
    (tmp_path / "points.txt").write_text("1.8 27 2.44e9 11\n1.8 hot 2.44e9 11\n")
    run = subprocess.run(["vvp", "-n", str(binary), "+points=points.txt"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "garbled" in run.stdout + run.stderr


# BENCH READERS
def test_read_columns(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" 1 2 3\n 4 5 6\n")
    assert model_bench.read_columns(path, 3).tolist() == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(MeasureError):
        model_bench.read_columns(path, 2)
    path.write_text(" 1 2 3\n 4 x 6\n")
    with pytest.raises(MeasureError):
        model_bench.read_columns(path, 3)
    path.write_text(" 1 2 nan\n")
    with pytest.raises(MeasureError):
        model_bench.read_columns(path, 3)
    with pytest.raises(MeasureError):
        model_bench.read_columns(tmp_path / "absent.dat", 3)


def test_uniform_grid():
    assert model_bench.uniform_grid([0.0, 0.5, 1.0], "grid") == (3, 0.0, 0.5)
    for values in ([0.0, 0.5, 1.1], [1.0, 0.5, 0.0], [1.0]):
        with pytest.raises(MeasureError):
            model_bench.uniform_grid(values, "grid")


def test_sweep_table_keeps_ngspice_order():
    # inner x = 0, 1, 2 runs fastest; outer y = 10, 20; value = x + 100 y
    rows = [(x, x + 100 * y, y) for y in (10, 20) for x in (0, 1, 2)]
    inner, outer, values = model_bench.sweep_table(np.array(rows, dtype=float), 0, 2, 1, "t")
    assert inner == (3, 0.0, 1.0)
    assert outer == (2, 10.0, 10.0)
    assert values.tolist() == [1000, 1001, 1002, 2000, 2001, 2002]
    broken = np.array(rows[:-1], dtype=float)
    with pytest.raises(MeasureError):
        model_bench.sweep_table(broken, 0, 2, 1, "t")


def capacitance_log(drain_rows, mid_rows):
    lines = [f"drain {v} {c} {k}" for v, c, k in drain_rows]
    lines += [f"mid {v} {c}" for v, c in mid_rows]
    return "\n".join(lines) + "\n"


def test_capacitance_tables():
    # M2 conducts below 1 V, where the cross reading differs; above, 0.3 pF couples D and MID
    drain = [(0.0, 5e-12, -1e-12), (1.0, 4e-12, 0.1e-12), (2.0, 1.3e-12, 0.3e-12),
             (3.0, 1.2e-12, 0.3e-12)]
    mid = [(0.0, 2.3e-12), (1.0, 2.1e-12)]
    (volts, to_ground), (mid_volts, mid_ground), cross = model_bench.capacitance_tables(
        capacitance_log(drain, mid))
    assert cross == pytest.approx(0.3e-12)
    assert to_ground.tolist() == pytest.approx([1.0e-12, 1.0e-12, 1.0e-12, 0.9e-12])
    assert mid_ground.tolist() == pytest.approx([2.0e-12, 1.8e-12])


def test_capacitance_tables_refuse_bad_readings():
    mid = [(0.0, 2.3e-12), (1.0, 2.1e-12)]
    conducting = [(0.0, 5e-12, -1e-12), (2.0, 1.3e-12, 0.3e-12), (3.0, 1.2e-12, 0.1e-12)]
    with pytest.raises(MeasureError):
        model_bench.capacitance_tables(capacitance_log(conducting, mid))
    with pytest.raises(MeasureError):
        model_bench.capacitance_tables(capacitance_log([(0.0, 1e-12, 0.1e-12)], mid))
    with pytest.raises(MeasureError):
        model_bench.capacitance_tables("drain 0 1e-12\nmid 0 1e-12\n")


def test_gate_table():
    log = "gate 0 2.1e-13\ngate 0.1 2.2e-13\ngate 0.2 2.5e-13\n"
    grid, values = model_bench.gate_table(log)
    assert grid[0] == 3 and grid[1] == 0.0 and grid[2] == pytest.approx(0.1)
    assert list(values) == [2.1e-13, 2.2e-13, 2.5e-13]


@pytest.mark.parametrize("log, message", [
    ("gate 0 2.1e-13\ngate 0.1 -2.2e-13\n", "not positive"),
    ("gate 0 2.1e-13\ngate 0.1\n", "garbled"),
    ("gate 0 2.1e-13\ngate 0.1 2.2e-13\ngate 0.3 2.5e-13\n", "uniform"),
    ("drain 0 1e-12 1e-13\n", "fewer than"),
])
def test_gate_table_refuses_bad_readings(log, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.gate_table(log)


def test_worst_error_takes_the_worst_in_either_order():
    model = {2.405e9: 12.0, 2.44e9: 12.5, 2.48e9: 11.0}
    transistor = {2.405e9: 12.3, 2.44e9: 12.4, 2.48e9: 11.9}
    assert model_bench.worst_error(model, transistor) == pytest.approx(0.9)
    assert model_bench.worst_error(transistor, model) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        model_bench.worst_error(model, {2.44e9: 12.0})


def test_echo_lines():
    rows = model_bench.echo_lines("x\nfeed_ohm 6.75\n", "feed_ohm", 1, least=1)
    assert rows.tolist() == [[6.75]]
    with pytest.raises(MeasureError):
        model_bench.echo_lines("feed_ohm six\n", "feed_ohm", 1, least=1)
    with pytest.raises(MeasureError):
        model_bench.echo_lines("nothing\n", "feed_ohm", 1, least=1)


def test_write_params_round_trip(tmp_path, testbench):
    # the writer's file must be what the model reads: the known set, rewritten, passes
    params = {"scalar": {}, "grid": {}, "array": {}}
    words = KNOWN.split()
    index = 1
    while words[index] != "end":
        kind, name = words[index], words[index + 1]
        if kind == "scalar":
            params["scalar"][name] = float(words[index + 2])
            index += 3
        elif kind == "grid":
            params["grid"][name] = (int(words[index + 2]), float(words[index + 3]),
                                    float(words[index + 4]))
            index += 5
        else:
            count = int(words[index + 2])
            params["array"][name] = [float(value) for value in words[index + 3:index + 3 + count]]
            index += 3 + count
    model_bench.write_params(tmp_path / "model_known.params", params)
    run = run_testbench(testbench, tmp_path, None)
    assert run.returncode == 0, run.stdout
    assert "PASS pa_model_tb" in run.stdout


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1


def test_run_model_matches_points_that_print_shorter(tmp_path):
    # 1.65 from a linspace is 1.6500000000000001, and the model prints it as 1.65
    (tmp_path / "pa_model.params").write_text(KNOWN)
    point = (float(np.linspace(1.6, 2.0, 9)[1]), 27.0, 2.44e9, "11")
    assert point[0] != 1.65
    results = model_bench.run_model(tmp_path, [point])
    assert results[point]["pout_dbm"] == pytest.approx(16.9, abs=0.5)


def test_low_code_without_its_tables_is_refused(tmp_path):
    (tmp_path / "pa_model.params").write_text(KNOWN)
    with pytest.raises(model_bench.MeasureError, match="model failed"):
        model_bench.run_model(tmp_path, [(1.8, 27.0, 2.44e9, "00")])
    assert "g1_00" in (tmp_path / "model.log").read_text()


def known_array(name):
    tokens = KNOWN.split()
    start = next(index for index in range(len(tokens) - 1)
                 if tokens[index] == "array" and tokens[index + 1] == name)
    count = int(tokens[start + 2])
    return [float(value) for value in tokens[start + 3:start + 3 + count]]


def known_scalar(name):
    line = next(line for line in KNOWN.splitlines() if line.startswith(f"scalar {name} "))
    return float(line.split()[2])


def code_10_params(folder, i2_scale=1.0, drv_scale=1.0):
    g1 = known_array("g1")
    i2 = known_array("i2")
    extra = [f"scalar i_drv_10 {drv_scale * known_scalar('i_drv'):.9e}",
             f"scalar i_bias_10 {known_scalar('i_bias'):.9e}",
             f"array i2_10 {len(i2)}", " ".join(f"{i2_scale * value:.9e}" for value in i2),
             f"array g1_10 {len(g1)}", " ".join(f"{value:.9e}" for value in g1), "end"]
    text = KNOWN.rstrip()
    assert text.endswith("end")
    (folder / "pa_model.params").write_text(text[:-3] + "\n".join(extra) + "\n")


FULL = (1.8, 27.0, 2.44e9, "11")
CODE_10 = (1.8, 27.0, 2.44e9, "10")


def test_low_code_takes_its_own_driver_current(tmp_path):
    code_10_params(tmp_path, drv_scale=2.0)
    results = model_bench.run_model(tmp_path, [FULL, CODE_10])
    assert results[CODE_10]["pout_dbm"] == pytest.approx(results[FULL]["pout_dbm"], abs=1e-4)
    extra_mw = 1.8 * known_scalar("i_drv") * 1e3
    assert results[CODE_10]["pdc_mw"] - results[FULL]["pdc_mw"] == pytest.approx(extra_mw, rel=1e-3)


def test_low_code_takes_its_own_m2_table(tmp_path):
    # M2 at 0.1 S instead of 1000 S: the series switch falls from 9.9 to 0.099 S
    code_10_params(tmp_path, i2_scale=1e-4)
    results = model_bench.run_model(tmp_path, [FULL, CODE_10])
    assert results[CODE_10]["pout_dbm"] < results[FULL]["pout_dbm"] - 1.0


# RUNNING THE BLOCK DECKS
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_jobs_run_their_decks_in_order_each_in_its_own_folder(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(model_bench, "run_ngspice",
                        lambda name, folder, header, netlist, code: ran.append((folder.name, name, code)))
    jobs = [(("switch_m1", "drive_tran"), tmp_path / "main", "11"),
            (("switch_m2", "drive_tran"), tmp_path / "code_00", "00")]
    model_bench.run_jobs(jobs, ENV)
    assert [step for step in ran if step[0] == "main"] == [("main", "switch_m1", "11"),
                                                          ("main", "drive_tran", "11")]
    assert [step for step in ran if step[0] == "code_00"] == [("code_00", "switch_m2", "00"),
                                                             ("code_00", "drive_tran", "00")]
    assert "ngbehavior=hsa" in (tmp_path / "code_00" / ".spiceinit").read_text()


def test_a_failed_job_fails_the_bench_after_the_others_end(tmp_path, monkeypatch):
    ran = []

    def fake(name, folder, header, netlist, code):
        if folder.name == "code_10":
            raise MeasureError(f"{name}.sp failed in {folder.name}")
        ran.append(folder.name)

    monkeypatch.setattr(model_bench, "run_ngspice", fake)
    jobs = [(("switch_m1",), tmp_path / "main", "11"),
            (("switch_m2", "drive_tran"), tmp_path / "code_10", "10"),
            (("switch_m2",), tmp_path / "code_00", "00")]
    with pytest.raises(MeasureError, match="switch_m2.sp failed in code_10"):
        model_bench.run_jobs(jobs, ENV)
    assert sorted(ran) == ["code_00", "main"]


def test_low_codes_run_at_the_compare_corner_or_where_asked():
    assert model_bench.codes_run("tt", "tt") == ("11", "10", "01", "00")
    assert model_bench.codes_run("ss_hot", "tt") == ("11",)
    assert model_bench.codes_run("ss_hot", "none", "all") == ("11", "10", "01", "00")
    assert model_bench.codes_run("tt", "none", "ff_cold") == ("11",)
    assert model_bench.codes_run("ff_cold", "none", "ff_cold") == ("11", "10", "01", "00")


def test_deck_gets_the_stop_of_its_code(tmp_path):
    deck = model_bench.write_deck("drive_tran", tmp_path, "header.spice", "cells.spice", "00")
    assert "tran 1p 400n 0 5p" in deck.read_text()
    deck = model_bench.write_deck("drive_tran", tmp_path, "header.spice", "cells.spice", "11")
    assert "tran 1p 270n 0 5p" in deck.read_text()
    assert ".param mode1=1 mode0=1" in deck.read_text()


def test_gather_copies_the_results_of_the_main_jobs(tmp_path):
    (tmp_path / "m1").mkdir()
    (tmp_path / "ac").mkdir()
    (tmp_path / "m1" / "switch_m1.dat").write_text("1 2 3\n")
    (tmp_path / "m1" / "switch_m1.log").write_text("log\n")
    (tmp_path / "ac" / "feed.txt").write_text("feed_ohm 42\n")
    model_bench.gather([tmp_path / "m1", tmp_path / "ac"], tmp_path)
    assert (tmp_path / "switch_m1.dat").read_text() == "1 2 3\n"
    assert (tmp_path / "feed.txt").read_text() == "feed_ohm 42\n"
    assert not (tmp_path / "switch_m1.log").exists()


def test_gather_refuses_a_name_written_twice_or_nothing(tmp_path):
    for name in ("m1", "m2"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "switch_m2_1v7.dat").write_text(name)
    with pytest.raises(MeasureError, match="switch_m2_1v7.dat was written in"):
        model_bench.gather([tmp_path / "m1", tmp_path / "m2"], tmp_path)
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError, match="wrote nothing"):
        model_bench.gather([tmp_path / "empty"], tmp_path)


# NODESETS OF THE SWEEP DECKS
@pytest.fixture
def case_root(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    for name in ("model_sweep_case", "model_sweep_no_control"):
        (tmp_path / "model" / f"{name}.sp").write_text((CASES / f"{name}.sp").read_text())
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    monkeypatch.setattr(model_bench, "SWEEP_DECKS", ("model_sweep_case", "model_sweep_no_control"))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return folder


def test_sweep_deck_starts_from_its_operating_point(case_root):
    model_bench.run_jobs([(("model_sweep_case",), case_root, "11")], ENV)
    nodesets = (case_root / model_bench.NODESETS).read_text().splitlines()
    values = {line.split()[1]: float(line.split("=")[1]) for line in nodesets}
    assert values["v(mid)"] == pytest.approx(0.5, abs=1e-9)
    assert values["v(top)"] == pytest.approx(1.5, abs=1e-9)
    sweep = np.loadtxt(case_root / "divider.dat")
    assert sweep[:, 1] == pytest.approx(sweep[:, 0] / 3, abs=1e-9)


def test_sweep_deck_without_control_section_is_refused(case_root):
    deck = model_bench.write_deck("model_sweep_no_control", case_root, "header.spice", "cells.spice")
    with pytest.raises(MeasureError, match="0 control sections"):
        model_bench.write_nodesets(deck)


def test_operating_point_that_writes_nothing_is_refused(case_root, monkeypatch):
    deck = model_bench.write_deck("model_sweep_case", case_root, "header.spice", "cells.spice")
    monkeypatch.setattr(model_bench.spicejobs, "run_deck", lambda deck: "")
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.write_nodesets(deck)
    (case_root / "model_sweep_case_op.ic").write_text("* Circuit: * case\n")
    with pytest.raises(MeasureError, match="wrote no node voltage"):
        model_bench.write_nodesets(deck)


# MID NETWORK
MID_FREQS = np.linspace(25e6, 40e9, 5)


def mid_file(folder, name, admittance, freqs=MID_FREQS):
    # ngspice's source current flows from the node into the source, against the network's
    current = -admittance * np.ones(len(freqs))
    np.savetxt(folder / f"network_{name}.dat", np.column_stack([freqs, current.real, current.imag]))


def grid_params(freqs=MID_FREQS):
    params = model_bench.new_params()
    params["grid"]["freq"] = model_bench.uniform_grid(freqs, "network frequencies")
    return params


def test_mid_tables(tmp_path):
    mid_file(tmp_path, "mid", 2e-3 - 0.02j)
    params = grid_params()
    model_bench.mid_tables(params, tmp_path, "x\nmid_dc_siemens 1e-9\n")
    assert params["array"]["ymid_re"] == pytest.approx([2e-3] * 5)
    assert params["array"]["ymid_im"] == pytest.approx([-0.02] * 5)
    assert params["scalar"]["gmid_dc"] == pytest.approx(1e-9)
    # a coil across MIDA and MIDB reads a few 1e-17 S either side of zero in phase
    model_bench.mid_tables(params, tmp_path, "mid_dc_siemens -1.3e-17\n")
    assert params["scalar"]["gmid_dc"] == 0.0


@pytest.mark.parametrize("admittance, log, message", [
    (-2e-3 + 0.02j, "mid_dc_siemens 0\n", "negative conductance"),
    (2e-3 - 0.02j, "mid_dc_siemens -1e-3\n", "DC conductance is"),
    (2e-3 - 0.02j, "mid_dc_siemens 0\nmid_dc_siemens 0\n", "more than one"),
    (2e-3 - 0.02j, "mid_dc_siemens zero\n", "garbled"),
    (2e-3 - 0.02j, "feed_ohm 4.2\n", "fewer than 1"),
])
def test_mid_tables_refuse_bad_readings(tmp_path, admittance, log, message):
    mid_file(tmp_path, "mid", admittance)
    with pytest.raises(MeasureError, match=message):
        model_bench.mid_tables(grid_params(), tmp_path, log)


def test_mid_tables_refuse_another_grid_or_no_run(tmp_path):
    mid_file(tmp_path, "mid", 2e-3, freqs=np.linspace(25e6, 20e9, 5))
    with pytest.raises(MeasureError, match="differs in frequency"):
        model_bench.mid_tables(grid_params(), tmp_path, "mid_dc_siemens 0\n")
    (tmp_path / "network_mid.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.mid_tables(grid_params(), tmp_path, "mid_dc_siemens 0\n")


def test_mid_deck_reads_a_known_network(tmp_path):
    # 100 ohm and 1 pF from MID to VSS in place of pa_midnet
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt pa_midnet MID VSS\nrmid MID VSS 100\ncmid MID VSS 1p\n.ends pa_midnet\n")
    model_bench.run_jobs([(("network_mid_ac",), tmp_path, "11")], ENV)
    params = grid_params(np.linspace(25e6, 40e9, 1600))
    model_bench.mid_tables(params, tmp_path, (tmp_path / "mid_dc.txt").read_text())
    freqs = np.linspace(25e6, 40e9, 1600)
    assert params["array"]["ymid_re"] == pytest.approx(np.full(1600, 0.01), rel=1e-6)
    assert params["array"]["ymid_im"] == pytest.approx(2 * np.pi * freqs * 1e-12, rel=1e-6)
    assert params["scalar"]["gmid_dc"] == pytest.approx(0.01, rel=1e-6)
