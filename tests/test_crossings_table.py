import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "extra" / "crossings_table.py"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ["--config", str(CASES / "crossings_config.toml"),
        "--plan", str(CASES / "crossings_plan.txt")]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *SPEC, *args], cwd=ROOT,
                          capture_output=True, text=True)


def table(logs):
    return run("table", "--rows", "tests/cases/crossings_rows.toml", "--runs", str(logs))


@pytest.fixture
def logs(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(CASES / "crossings_known", folder)
    return folder


def rows_of(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Figure"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


# KNOWN ANSWER
def test_known_answer(logs):
    result = table(logs)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == ("Crossings and open IBIAS: 6 runs of signoff sim (not a sign-off), "
                        "figures from the schematic of pa_core, coil")
    assert lines[2] == "| Figure | Limit | low (1.7 V) | high (1.9 V) |"

    rows = rows_of(result.stdout)
    assert rows == {
        "func.pout_dbm": [">= 10 at 1.7 V; >= 10 at 1.7, 1.9 V (stretch); "
                          "<= 14 at 1.7, 1.9 V (stretch)",
                          "9.5 missed", "9.8 missed (stretch)"],
        "func.pdc_mw": ["none", "34 no limit", "57 no limit"],
        "func.pae_pct": [">= 25 at 1.7, 1.9 V", "30.5 met", "24 missed"],
        "func.wake_ns": ["none", "66.4 no limit", "30.25 no limit"],
        "func.pd_ua": ["<= 10", "12.5 missed", "0.05 met"],
        "func.idd_ma (pdc_mw / vdd)": ["none", "20 no limit", "30 no limit"],
        "stab.k_min": [">= 1", "0.98 missed", "1.5 met"],
        "stab.b1_min": [">= 0", "0.11 met", "-0.05 missed"],
        "stress.lv_max_v": ["<= 1.95", "n/a", "1.96 missed"],
        "stress.hv_ds_max_v": ["<= 10.5", "n/a", "3.1 met"],
        "stress.hv_g_max_v": ["<= 5.5", "n/a", "2 met"],
        "stress.drain_peak_v": ["none", "n/a", "3.2 no limit"],
        "ibias_open.pout_dbm": ["none", "2 no limit", "n/a"],
        "ibias_open.pdc_mw": ["none", "17 no limit", "n/a"],
        "ibias_open.lv_max_v": ["<= 1.95", "1.97 missed", "n/a"],
        "ibias_open.hv_ds_max_v": ["<= 10.5", "2.4 met", "n/a"],
        "ibias_open.hv_g_max_v": ["<= 5.5", "1.7 met", "n/a"],
        "ibias_open.drain_peak_v": ["none", "2.5 no limit", "n/a"],
        "ibias_open.idd_ma (pdc_mw / vdd)": ["none", "10 no limit", "n/a"],
    }


def test_runs_follow_the_plan():
    result = run("runs")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n") == ["func low", "stab low", "ibias_open low", "stress high",
                                         "func high", "stab high", ""]


# MISSING AND GARBLED INPUT
def test_missing_figure_fails(logs):
    shutil.copy(CASES / "crossings_missing_figure.txt", logs / "high" / "stab.txt")
    result = table(logs)
    assert result.returncode != 0
    assert "stab at high: no figure b1_min" in result.stderr
    assert result.stdout == ""


def test_missing_run_fails(logs):
    (logs / "high" / "stress.txt").unlink()
    result = table(logs)
    assert result.returncode != 0
    assert "stress at high: no printout" in result.stderr


def test_garbled_figure_fails(logs):
    shutil.copy(CASES / "crossings_garbled.txt", logs / "low" / "func.txt")
    result = table(logs)
    assert result.returncode != 0
    assert "'pdc_mw=3.4.1'" in result.stderr


def test_failed_run_fails(logs):
    shutil.copy(CASES / "crossings_failed_run.txt", logs / "low" / "func.txt")
    result = table(logs)
    assert result.returncode != 0
    assert "func at low: 'ngspice: Error: no such vector v(rfout)" in result.stderr


def test_unfinished_run_fails(logs):
    path = logs / "low" / "stab.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    result = table(logs)
    assert result.returncode != 0
    assert "does not say which netlists were simulated" in result.stderr


def test_mixed_netlists_fail(logs):
    path = logs / "high" / "stab.txt"
    path.write_text(path.read_text().replace("Schematic of pa_core, coil",
                                             "Extracted netlists"))
    result = table(logs)
    assert result.returncode != 0
    assert "different netlists" in result.stderr


def test_unknown_corner_in_plan_fails(tmp_path):
    plan = tmp_path / "plan.txt"
    plan.write_text("low func\nhigh func\nmiddle func\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--config",
                             str(CASES / "crossings_config.toml"), "--plan", str(plan), "runs"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "corner middle is not in the configuration" in result.stderr
