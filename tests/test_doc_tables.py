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


def test_results_table_takes_the_rows_of_its_configuration():
    single = [row["name"] for row in results_table.rows_of("signoff/pa.toml")]
    differential = [row["name"] for row in results_table.rows_of("signoff/pa_diff.toml")]
    assert "carrier_tt" in single and "pae_tt" in single
    assert single.index("carrier_tt") < single.index("pae_tt")
    assert "diff_carrier_tt" in differential
    assert "carrier_tt" not in differential and "pae_tt" not in differential


def test_scripts_fail_from_the_command_line(tmp_path):
    shutil.copy(CASES / "values_garbled.csv", tmp_path / "values.csv")
    for script in ("results_table.py", "datasheet_table.py"):
        argv = [sys.executable, str(ROOT / "doc" / script), str(tmp_path / "values.csv")]
        if script == "datasheet_table.py":
            argv.append("a run")
        done = subprocess.run(argv, capture_output=True, text=True)
        assert done.returncode != 0
        assert "garbled" in done.stderr


# RUGGEDNESS
RUGGED = CASES / "values_rugged.csv"


def rugged_rows(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1].isdigit()}


def edited_rugged(tmp_path, edit):
    lines = RUGGED.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_rugged_table_power_per_corner_and_worse_stress(capsys):
    # the worse corner of each stress alternates with the phase
    datasheet_table.rugged(RUGGED, "a known run")
    text = capsys.readouterr().out
    rows = rugged_rows(text)
    assert list(rows) == ["0", "45", "90", "135", "180", "225", "270", "315"]
    assert rows["0"] == ["0", "5", "6", "40", "50", "1.8", "2.5", "1.5"]
    assert rows["45"] == ["45", "5.1", "6.1", "41", "51", "1.86", "3.1", "2.1"]
    assert "of a known run. Every figure is from the extracted core." in text


def test_rugged_table_in_the_other_order(tmp_path, capsys):
    path = edited_rugged(tmp_path, lambda lines: [lines[0]] + lines[:0:-1])
    datasheet_table.rugged(path, "a known run")
    rows = rugged_rows(capsys.readouterr().out)
    assert rows["0"] == ["0", "5", "6", "40", "50", "1.8", "2.5", "1.5"]
    assert rows["45"] == ["45", "5.1", "6.1", "41", "51", "1.86", "3.1", "2.1"]


def test_rugged_table_reads_a_phase_written_as_a_float(tmp_path, capsys):
    path = edited_rugged(tmp_path, lambda lines: [line.replace("phase=45,", "phase=45.0,")
                                                  for line in lines])
    datasheet_table.rugged(path, "a known run")
    assert rugged_rows(capsys.readouterr().out)["45"][1:3] == ["5.1", "6.1"]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if line != "rugged_pdc,ff_cold phase=225,55,mW,configured"],
     "no figure for rugged_pdc at ff_cold phase 225"),
    (lambda lines: lines + ["rugged_lv,ff_hot phase=30,1.5,V,configured"],
     "rugged_lv at phase 30, which signoff/pa.toml does not list"),
    (lambda lines: lines + ["rugged_hv_g,tt phase=90,1.5,V,configured"],
     "rugged_hv_g at tt, which signoff/pa.toml does not list"),
    (lambda lines: lines + ["rugged_pload,ff_hot phase=ninety,5,dBm,configured"],
     "'phase=ninety' is not a phase"),
    (lambda lines: lines + ["rugged_pload,ff_hot vdd=1.9,5,dBm,configured"],
     "'vdd=1.9' is not a phase"),
    (lambda lines: lines + ["rugged_hv_ds,ff_hot phase=0,9,V,configured"],
     "rugged_hv_ds has 2 figures at ff_hot phase 0"),
], ids=["missing_run", "unknown_phase", "unknown_corner", "garbled_phase", "other_parameter",
        "two_figures"])
def test_rugged_table_refuses_incomplete_or_foreign_figures(tmp_path, edit, message):
    path = edited_rugged(tmp_path, edit)
    with pytest.raises(SystemExit, match=message):
        datasheet_table.rugged(path, "a known run")


def test_rugged_table_fails_from_the_command_line(tmp_path):
    path = edited_rugged(tmp_path, lambda lines: lines[:-1])
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_table.py"), str(path),
                           "a run", "--rugged"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no figure for rugged_pdc at ff_cold phase 315" in done.stderr


# POWER MODES
# Known figures: Pout at a code and corner is the corner's base less the code's step, PDC
# and PAE carry the code and the corner in their digits, so a swapped column shows.
MODE_BASE = {"tt": 12.0, "ss_hot": 10.5, "ss_cold": 12.5, "ff_hot": 12.25, "ff_cold": 13.5}
MODE_STEP = {"11": 0.0, "10": 3.0, "01": 6.0, "00": 12.0}


def mode_lines(source="configured"):
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(results_table.CORNERS):
        for number, code in enumerate(datasheet_table.MODE_CODES):
            pout = "mode_pout_00" if code == "00" else f"mode_pout_{code}_sheet"
            lines += [f"{pout},{corner},{MODE_BASE[corner] - MODE_STEP[code]},dBm,{source}",
                      f"mode_pdc_{code}_sheet,{corner},{40 - 10 * number + index / 10},mW,{source}",
                      f"mode_pae_{code}_sheet,{corner},{30 - 5 * number + index / 10},%,{source}",
                      f"model_pout_code_{code}_sheet,{corner},"
                      f"{MODE_BASE[corner] - MODE_STEP[code] + 0.5},dBm,configured",
                      f"model_pdc_code_{code}_sheet,{corner},{41 - 10 * number},mW,configured"]
    return lines


def write_modes(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def mode_rows(text):
    return {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()
            if line[:2] in ("11", "10", "01", "00") and len(line.split()) == 5}


def spread_rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line[:2] in ("11", "10", "01", "00") and len(line.split()) == 6}


@pytest.mark.parametrize("order", ["written", "reversed"])
def test_mode_table_and_spread(tmp_path, capsys, order):
    lines = mode_lines()
    if order == "reversed":
        lines = [lines[0]] + lines[:0:-1]
    datasheet_table.modes(write_modes(tmp_path, lines), "a known run")
    text = capsys.readouterr().out
    rows = mode_rows(text)
    assert len(rows) == 20
    assert rows[("11", "tt")] == ["12", "40", "30"]
    assert rows[("01", "ss_cold")] == ["6.5", "20.2", "20.2"]
    assert rows[("00", "ff_cold")] == ["1.5", "10.4", "15.4"]
    # lowest at ss_hot, highest at ff_cold, for every code
    spread = spread_rows(text)
    assert spread["11"] == ["10.5", "ss_hot", "13.5", "ff_cold", "3"]
    assert spread["00"] == ["-1.5", "ss_hot", "1.5", "ff_cold", "3"]
    assert "Every figure is from the extracted core, at 2.44 GHz" in text


def test_mode_spread_follows_the_figures(tmp_path, capsys):
    # code 10 lowest at ff_hot, highest at ss_cold when those two swap places
    lines = [line.replace("mode_pout_10_sheet,ff_hot,9.25", "mode_pout_10_sheet,ff_hot,7")
             for line in mode_lines()]
    datasheet_table.modes(write_modes(tmp_path, lines), "a known run")
    assert spread_rows(capsys.readouterr().out)["10"] == ["7", "ff_hot", "10.5", "ff_cold", "3.5"]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("mode_pdc_01_sheet,ss_cold,")],
     "no figure for mode_pdc_01_sheet at ss_cold"),
    (lambda lines: [line for line in lines if not line.startswith("mode_pout_00,")],
     "no figure for mode_pout_00 at tt"),
    (lambda lines: lines + ["model_pout_code_10_sheet,tt,9,dBm,configured"],
     "model_pout_code_10_sheet has 2 figures at tt"),
    (lambda lines: lines + ["mode_pae_10_sheet,tt,twenty,%,configured"], "garbled"),
], ids=["missing_figure", "missing_row", "two_figures", "garbled"])
def test_mode_table_refuses_incomplete_figures(tmp_path, edit, message):
    path = write_modes(tmp_path, edit(mode_lines()))
    with pytest.raises(SystemExit, match=message):
        datasheet_table.modes(path, "a known run")


def test_mode_table_needs_the_model_at_tt_only(tmp_path, capsys):
    # the low codes of the model run at tt only, so the other corners may lack them
    lines = [line for line in mode_lines()
             if not (line.startswith("model_") and ",tt," not in line)]
    datasheet_table.modes(write_modes(tmp_path, lines), "a known run")
    assert len(mode_rows(capsys.readouterr().out)) == 20


def test_mode_table_fails_from_the_command_line(tmp_path):
    path = write_modes(tmp_path, [line for line in mode_lines()
                                  if not line.startswith("model_pdc_code_00_sheet,tt,")])
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_table.py"), str(path),
                           "a run", "--modes"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no figure for model_pdc_code_00_sheet at tt" in done.stderr
