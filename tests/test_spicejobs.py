import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import spicejobs  # noqa: E402
from pameas import MeasureError  # noqa: E402


def filled(tmp_path, name):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    tokens = {"$SIGNOFF_HEADER": "header.spice", "$SIGNOFF_NETLIST": "cells.spice",
              "$MODE1": "1", "$MODE0": "0", "$STOP": "20n"}
    return spicejobs.fill(CASES / name, tokens, tmp_path / "run.sp")


def test_clean_run_returns_its_log(tmp_path):
    text = spicejobs.run_deck(filled(tmp_path, "level_case.sp"))
    assert "No. of Data Rows" in text
    assert (tmp_path / "run.log").read_text() == text
    assert (tmp_path / "level_10.dat").exists()


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match=r"run.sp failed: .*no_such_cell"):
        spicejobs.run_deck(filled(tmp_path, "level_garbled.sp"))


def test_failure_lines_as_signoff_reads_them():
    for line in ("Error: unknown subckt", "  error: measure tdel failed", "Fatal error",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "run simulation(s) aborted", "Undefined parameter [freq]"):
        assert spicejobs.FAILURES.search(line), line
    for line in ("error = 0.02", "pout_error_db = 0.34", "Note: Dynamic gmin stepping completed"):
        assert not spicejobs.FAILURES.search(line), line


def test_token_left_over_is_refused(tmp_path):
    source = tmp_path / "case.sp"
    source.write_text("* case\nvs a 0 $VOLTS\n.end\n")
    with pytest.raises(MeasureError, match=r"case.sp keeps a token that was not replaced: \$VOLTS"):
        spicejobs.fill(source, {}, tmp_path / "run.sp")
    assert not (tmp_path / "run.sp").exists()


def test_calls_run_to_their_end_and_the_first_error_in_order_is_raised():
    ended = []

    def call(number):
        if number in (1, 3):
            raise MeasureError(f"call {number} failed")
        ended.append(number)
        return number * 10

    with pytest.raises(MeasureError, match="call 1 failed"):
        spicejobs.side_by_side(call, [(0,), (1,), (2,), (3,)])
    assert sorted(ended) == [0, 2]
    assert spicejobs.side_by_side(call, [(2,), (0,)]) == [20, 0]


def test_missing_signoff_variables_are_named(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="not run by signoff: SIGNOFF_NETLIST unset"):
        spicejobs.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_NETLIST"))


def test_workers_bound_the_calls_at_once():
    lock = threading.Lock()
    running = [0]
    most = [0]

    def call(number):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return number

    assert spicejobs.side_by_side(call, [(n,) for n in range(5)], workers=2) == [0, 1, 2, 3, 4]
    assert most[0] == 2
    most[0] = 0
    spicejobs.side_by_side(call, [(n,) for n in range(5)])
    assert most[0] == 5
