import shutil
import subprocess
import sys

import pytest

from runfiles import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402

KNOWN = CASES / "values_known.csv"


def table_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1, text
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_read_values_groups_samples_and_qualifiers():
    values = results_table.read_values(KNOWN, results_table.SOURCES)
    assert values[("pout_1v7", "vdd=1.7")]["ff_cold"] == [(13.0, "s")]
    assert values[("pdc", "")]["tt"] == [(48.0, "x"), (50.0, "x")]


def test_results_table_shows_the_worst_sample(capsys):
    # stress_lv has a maximum, so its largest sample; stab_k_mismatch a minimum, its smallest
    results_table.main(KNOWN)
    text = capsys.readouterr().out
    assert table_line(text, "stress_lv")[6] == "1.9 x"
    assert table_line(text, "stab_k_mismatch")[7] == "1.1 x"
    assert table_line(text, "pout_1v7 (vdd=1.7)")[3:8] == ["11 x", "10 x", "", "", "13 s"]
    assert table_line(text, "carrier")[3] == "not measured"


def test_results_table_worst_in_the_other_order(tmp_path, capsys):
    lines = KNOWN.read_text().splitlines()
    flipped = tmp_path / "values.csv"
    flipped.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    results_table.main(flipped)
    text = capsys.readouterr().out
    assert table_line(text, "stress_lv")[6] == "1.9 x"
    assert table_line(text, "stab_k_mismatch")[7] == "1.1 x"


def test_datasheet_table_minimum_typical_maximum(monkeypatch, capsys):
    monkeypatch.setattr(datasheet_table, "ITEMS", (
        ("pout_1v7", "vdd=1.7", "Pout", "dBm", None),
        ("pdc", "", "DC power", "mW", None),
        ("stab_k_mismatch", "", "K", "", "model"),
    ))
    datasheet_table.main(KNOWN, "a known run")
    rows = {line.split("  ")[0]: line.split() for line in capsys.readouterr().out.splitlines()}
    assert rows["Pout"][1:4] == ["10", "11", "13"]
    assert rows["Pout"][5:] == ["extracted", "core", "and", "schematic"]
    assert rows["DC power"][2:5] == ["48", "49", "50"]
    # no typical corner: the typical column stays empty
    assert rows["K"][1:] == ["1.1", "1.3", "model"]


def test_datasheet_table_refuses_a_missing_row(monkeypatch):
    monkeypatch.setattr(datasheet_table, "ITEMS", (("harmonics", "", "H2, H3", "dBc", None),))
    with pytest.raises(SystemExit, match="no figure for harmonics"):
        datasheet_table.main(KNOWN, "a known run")


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "line 3 is garbled"),
    ("values_unknown_netlist.csv", "line 3 is garbled"),
    ("values_header_only.csv", "holds no figures"),
    ("no_such_values.csv", "cannot read"),
])
def test_read_values_refuses_bad_files(case, message):
    with pytest.raises(SystemExit, match=message):
        results_table.read_values(CASES / case, results_table.SOURCES)


def test_scripts_fail_from_the_command_line(tmp_path):
    shutil.copy(CASES / "values_garbled.csv", tmp_path / "values.csv")
    for script in ("results_table.py", "datasheet_table.py"):
        argv = [sys.executable, str(ROOT / "doc" / script), str(tmp_path / "values.csv")]
        if script == "datasheet_table.py":
            argv.append("a run")
        done = subprocess.run(argv, capture_output=True, text=True)
        assert done.returncode != 0
        assert "garbled" in done.stderr
