import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import level_bench  # noqa: E402
from pameas import MeasureError  # noqa: E402


@pytest.fixture
def env(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def use_case(monkeypatch, name, stops=None):
    monkeypatch.setattr(level_bench, "DECK", CASES / name)
    if stops:
        monkeypatch.setattr(level_bench, "STOPS", stops)


# DECKS
def test_deck_gets_the_code_and_its_stop(tmp_path):
    text = level_bench.write_deck(tmp_path, "00", "header.spice", "cells.spice").read_text()
    assert "alterparam mode1=0\nalterparam mode0=0" in text
    assert "tran 1p 400n 0 5p" in text
    assert "wrdata level_00.dat" in text
    text = level_bench.write_deck(tmp_path, "10", "header.spice", "cells.spice").read_text()
    assert "alterparam mode1=1\nalterparam mode0=0" in text
    assert "wrdata level_10.dat" in text
    text = level_bench.write_deck(tmp_path, "11", "header.spice", "cells.spice").read_text()
    assert "tran 1p 270n 0 5p" in text
    assert ".include header.spice\n.include cells.spice" in text
    assert "$" not in text


# RUNS
def test_code_runs_to_its_stop_and_is_copied(env, monkeypatch):
    use_case(monkeypatch, "level_case.sp", {"11": 30e-9, "00": 20e-9})
    folder = Path(env["SIGNOFF_DIR"])
    level_bench.run_code(folder, "00", env)
    level_bench.run_code(folder, "11", env)
    assert level_bench.last_time(folder / "level_00.dat") == pytest.approx(20e-9, abs=1e-15)
    assert level_bench.last_time(folder / "level_11.dat") == pytest.approx(30e-9, abs=1e-15)


def test_run_that_ends_early_is_refused(env, monkeypatch):
    use_case(monkeypatch, "level_short.sp", {"11": 270e-9})
    with pytest.raises(MeasureError, match="ends at 100.000 ns, not at 270 ns"):
        level_bench.run_code(Path(env["SIGNOFF_DIR"]), "11", env)
    assert not (Path(env["SIGNOFF_DIR"]) / "level_11.dat").exists()


def test_ngspice_error_fails_the_code(env, monkeypatch):
    use_case(monkeypatch, "level_garbled.sp", {"10": 20e-9})
    with pytest.raises(MeasureError, match="code 10: .*failed: Error: unknown subckt"):
        level_bench.run_code(Path(env["SIGNOFF_DIR"]), "10", env)


def test_failed_code_fails_the_bench_after_the_others_end(env, monkeypatch):
    ran = []

    def fake(folder, code, env, template):
        if code == "01":
            raise MeasureError("code 01 failed")
        ran.append(code)

    monkeypatch.setattr(level_bench, "run_code", fake)
    with pytest.raises(MeasureError, match="code 01 failed"):
        level_bench.run_codes(Path(env["SIGNOFF_DIR"]), env)
    assert sorted(ran) == ["00", "10", "11"]


def test_trace_without_time_points_is_refused(tmp_path):
    (tmp_path / "level_11.dat").write_text("")
    with pytest.raises(MeasureError):
        level_bench.last_time(tmp_path / "level_11.dat")
    (tmp_path / "level_11.dat").write_text("time v(rfout)\n")
    with pytest.raises(MeasureError, match="no last time point"):
        level_bench.last_time(tmp_path / "level_11.dat")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert level_bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# CODE SUBSETS
def test_two_codes_give_their_step_and_gap(tmp_path):
    import pameas
    write = lambda code, amplitude: (tmp_path / f"level_{code}.dat").write_text(
        level_trace(amplitude))
    write("11", 1.0)
    write("00", 0.25)
    figures = dict(pameas.measure_level(pameas.parse_args(
        ["level", "--dir", str(tmp_path), "--freq", "1e9", "--vc2", "v(vc2)",
         "--codes", "11,00"]), tmp_path))
    assert figures["step_00_db"] == pytest.approx(-12.04, abs=0.01)
    assert figures["gap_min_db"] == pytest.approx(12.04, abs=0.01)
    assert "pout_10_dbm" not in figures


@pytest.mark.parametrize("codes", ["00,11", "11", "11,10,10", "11,01,10", "11,02", ""])
def test_code_list_out_of_order_or_unknown_is_refused(codes):
    import pameas
    with pytest.raises(SystemExit):
        pameas.parse_args(["level", "--freq", "1e9", "--vc2", "v(vc2)", "--codes", codes])


def level_trace(amplitude):
    """A settled sine at 1 GHz into 50 ohm with 2 mA from the supply, 60 ns long."""
    import numpy as np
    time = np.arange(0, 60e-9 + 1e-15, 1e-11)
    lines = ["time v(rfout) v(vsup) i(vsup) i(vpin) v(vc2)"]
    for moment in time:
        lines.append(f"{moment:.6e} {amplitude * np.sin(2 * np.pi * 1e9 * moment):.9e} 1.8 "
                     f"-2e-3 -2e-3 1.0")
    return "\n".join(lines) + "\n"
