import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_check.py"
MERGE = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"


# HELPERS
def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def judge(case):
    return run("judge", CASES / case)


def worst_line(result):
    return result.stdout.strip().splitlines()[-1]


def deck_lines(tmp_path, merged):
    result = run("deck", CASES / "merge_check_extracted.spice", merged, tmp_path / "check")
    assert result.returncode == 0, result.stderr
    return result, (tmp_path / "check" / "merge_check.sp").read_text().splitlines()


def merged_case(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(MERGE), CASES / "merge_check_extracted.spice", target],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return target


# KNOWN ANSWERS
def test_half_a_percent_passes():
    result = judge("merge_check_pass.txt")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "M1 drain current on, vd 0.1 V: fingers 100 mA, merged 100.2 mA, 0.2 %" in lines
    assert "M2 drain admittance off, vd 1.8 V: fingers 0.0054 + j9.8 mS, merged 0.0054 + j9.849 mS, 0.5 %" \
        in lines
    assert "M2 drain conductance off at 2.44 GHz: fingers 5.4 uS, merged 5.4 uS" in lines
    assert worst_line(result) == "worst: M2 y_off, 0.5 % against 1 %: PASS"


@pytest.mark.parametrize("case, worst", [
    ("merge_check_worst_first.txt", "worst: M1 id_0v1, 2 % against 1 %: FAIL"),
    ("merge_check_worst_last.txt", "worst: M2 y_on, 1.99 % against 1 %: FAIL"),
])
def test_two_percent_fails_first_or_last(case, worst):
    result = judge(case)

    assert result.returncode != 0
    assert worst_line(result) == worst


@pytest.mark.parametrize("case, worst", [
    ("merge_check_sign.txt", "worst: M2 id_1v0, 200 % against 1 %: FAIL"),
    ("merge_check_sign_complex.txt", "worst: M2 y_off, 200 % against 1 %: FAIL"),
])
def test_swapped_sign_fails(case, worst):
    result = judge(case)

    assert result.returncode != 0
    assert worst_line(result) == worst


# DECK
def test_deck_turns_every_finger_to_its_device(tmp_path):
    result, lines = deck_lines(tmp_path, merged_case(tmp_path))

    assert result.stdout.splitlines() == [
        "M1 fingers: 4 lines, 4 fingers, w 20 um, l 0.15 um",
        "M1 merged: 1 lines, 4 fingers, w 20 um, l 0.15 um",
        "M2 fingers: 4 lines, 4 fingers, w 40 um, l 0.5 um",
        "M2 merged: 1 lines, 4 fingers, w 40 um, l 0.5 um",
    ]
    start = lines.index(".subckt m1_fingers d g s b")
    assert lines[start + 1:start + 3] == [
        "x0 s g d b sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15",
        "x1 d g s b sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15",
    ]
    assert "x0 s g d b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.1875 as=0.825 pd=7.975 ps=5.33" \
        in lines
    assert not any(" n3 " in line or "G3" in line for line in lines)
    assert "set num_threads=1" in lines
    assert (tmp_path / "check" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_merged_netlist_matches_its_fingers_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    result = run("run", CASES / "merge_check_extracted.spice", merged_case(tmp_path), tmp_path / "check")

    assert result.returncode == 0, result.stdout + result.stderr
    assert worst_line(result).endswith("PASS")
    assert "Compatibility modes selected: hs a" in (tmp_path / "check" / "ngspice.log").read_text()


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case, message", [
    ("merge_check_does_not_exist.txt", "cannot read"),
    ("merge_check_missing.txt", "no value for M2 merged y_off"),
    ("merge_check_garbled.txt", "cannot read '3.0000O00000e-01'"),
    ("merge_check_real_only.txt", "M1 fingers y_on has 1 numbers, not 2"),
    ("merge_check_zero.txt", "M1 id_0v1 of the fingers is zero"),
    ("merge_check_no_hsa.txt", "ngbehavior=hsa"),
    ("merge_check_unfinished.txt", "did not finish"),
    ("merge_check_error.txt", "ngspice reported 'Error: no such vector"),
    ("merge_check_extracted.spice", "ngbehavior=hsa"),
])
def test_unreadable_output_fails(case, message):
    result = judge(case)

    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("extracted, merged, message", [
    ("merge_check_no_m1.spice", "merge_check_merged_two.spice", "no M1 fingers"),
    ("merge_check_does_not_exist.spice", "merge_check_merged_two.spice", "cannot read"),
    ("merge_check_extracted.spice", "merge_check_does_not_exist.spice", "cannot read"),
    ("merge_check_extracted.spice", "merge_check_merged_two.spice", "2 merged M1 instances"),
    ("merge_check_extracted.spice", "merge_check_merged_short.spice", "M2 merged (w, l (30.0, 0.5))"),
    ("merge_check_extracted.spice", "merge_check_merged_garbled.spice", "cannot read '5.x' as a number"),
    ("merge_check_extracted.spice", "merge_check_no_m1.spice", "0 merged M1 instances"),
])
def test_missing_or_wrong_device_fails(tmp_path, extracted, merged, message):
    result = run("run", CASES / extracted, CASES / merged, tmp_path / "check")

    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "check" / "ngspice.log").exists()


def test_missing_tools_fail(tmp_path):
    merged = merged_case(tmp_path)
    without_pdk = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run("run", CASES / "merge_check_extracted.spice", merged, tmp_path / "check", env=without_pdk)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr

    result = run("run", CASES / "merge_check_extracted.spice", merged, tmp_path / "check",
                 env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "ngspice did not run" in result.stderr
