import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import matplotlib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet_plots.py"


def write_waves(path, columns):
    time = np.linspace(0, 1.2e-9, 600)
    values = {"time": time, "drain": 1.7 + 1.5 * np.sin(2e10 * time),
              "mid": 0.5 + 0.4 * np.sin(2e10 * time), "gate": 0.6 - 0.7 * np.sin(2e10 * time)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([values[name] for name in columns]))


def run_plot(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT,
                          capture_output=True, text=True)


def test_waveform_plot_is_a_small_png(tmp_path):
    write_waves(tmp_path / "waves.dat", ("time", "drain", "mid", "gate"))
    result = run_plot("waveforms", tmp_path / "waves.dat", tmp_path / "waves.png",
                      "--caption", "synthetic")
    assert result.returncode == 0, result.stderr
    data = (tmp_path / "waves.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


def test_waveform_plot_refuses_a_missing_column(tmp_path):
    write_waves(tmp_path / "waves.dat", ("time", "drain", "gate"))
    result = run_plot("waveforms", tmp_path / "waves.dat", tmp_path / "waves.png")
    assert result.returncode != 0
    assert "has no column mid" in result.stderr
    assert not (tmp_path / "waves.png").exists()


def load_plots():
    sys.path.insert(0, str(ROOT / "doc"))
    import datasheet_plots
    return datasheet_plots


def test_band_points_read_in_band_order(tmp_path):
    plots = load_plots()
    log = tmp_path / "post.log"
    log.write_text("pout_2480_dbm = 11.5\npae_2405_pct = 30\npout_2405_dbm = 12.5\n"
                   "pae_2480_pct = 28\npout_2440_dbm = 12.0\npae_2440_pct = 29\n")
    pout, pae = plots.band_points(log)
    assert pout == [12.5, 12.0, 11.5]
    assert pae == [30, 29, 28]


def test_band_points_refuse_missing_and_garbled(tmp_path):
    plots = load_plots()
    log = tmp_path / "post.log"
    log.write_text("pout_2405_dbm = 12.5\n")
    with pytest.raises(plots.pameas.MeasureError):
        plots.band_points(log)
    log.write_text("pout_2405_dbm = twelve\n")
    with pytest.raises(plots.pameas.MeasureError):
        plots.band_points(log)
    with pytest.raises(plots.pameas.MeasureError):
        plots.band_points(tmp_path / "absent.log")


def test_band_plot_refuses_a_run_without_the_model(tmp_path):
    result = run_plot("band", tmp_path, tmp_path / "band.png")
    assert result.returncode != 0
    assert "no model parameters" in result.stderr


def write_model_runs(folder, skip=None):
    # command.log of the model_codes runs at the corners other than tt, as make datasheet-runs
    # leaves them
    for corner in ("ss_hot", "ss_cold", "ff_hot", "ff_cold"):
        log = folder / f"model_{corner}" / "spec" / "model_codes" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = []
        for number, code in enumerate(("11", "10", "01", "00")):
            lines += [f"model_pout_code_{code}_dbm = {12 - 3 * number}",
                      f"model_pdc_code_{code}_mw = {40 - 8 * number}"]
        log.write_text("\n".join(line for line in lines
                                 if (corner, line.split()[0]) != skip) + "\n")


def mode_values(tmp_path, drop=None):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_doc_tables import mode_lines
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in mode_lines()
                                if drop is None or not line.startswith(drop)) + "\n")
    return values


def test_mode_plot_is_a_small_png(tmp_path):
    write_model_runs(tmp_path / "datasheet")
    result = run_plot("modes", mode_values(tmp_path), tmp_path / "datasheet",
                      tmp_path / "modes.png", "--caption", "synthetic")
    assert result.returncode == 0, result.stderr
    data = (tmp_path / "modes.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


def test_mode_plot_reads_the_model_at_each_corner(tmp_path):
    plots = load_plots()
    write_model_runs(tmp_path / "datasheet")
    values = mode_values(tmp_path)
    found = plots.datasheet_table.mode_figures(
        plots.results_table.read_values(values, plots.datasheet_table.SOURCES), values)
    model = plots.model_codes(values, tmp_path / "datasheet", found)
    # tt from values.csv (base 12 + 0.5 at tt), the others from their runs
    assert model[("model_pout", "11", "tt")] == 12.5
    assert model[("model_pout", "01", "ff_hot")] == 6
    assert model[("model_pdc", "00", "ss_cold")] == 16


def test_mode_plot_refuses_a_missing_figure(tmp_path):
    write_model_runs(tmp_path / "datasheet", skip=("ff_hot", "model_pout_code_01_dbm"))
    result = run_plot("modes", mode_values(tmp_path), tmp_path / "datasheet",
                      tmp_path / "modes.png")
    assert result.returncode != 0
    assert "has no figure model_pout_code_01_dbm" in result.stderr
    assert not (tmp_path / "modes.png").exists()


def test_mode_plot_refuses_missing_model_runs_and_values(tmp_path):
    result = run_plot("modes", mode_values(tmp_path), tmp_path / "absent",
                      tmp_path / "modes.png")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    write_model_runs(tmp_path / "datasheet")
    result = run_plot("modes", mode_values(tmp_path, drop="mode_pae_10_sheet,ss_hot,"),
                      tmp_path / "datasheet", tmp_path / "modes.png")
    assert result.returncode != 0
    assert "no figure for mode_pae_10_sheet at ss_hot" in result.stderr


def test_band_plot_asks_the_model_for_code_11(tmp_path, monkeypatch):
    # the model takes the code as the fourth field of each point
    plots = load_plots()
    asked = []

    def fake_model(params, points):
        asked.extend(points)
        return {point: {"pout_dbm": 12.0, "pae_pct": 35.0} for point in points}

    monkeypatch.setattr(plots, "model_params", lambda signoff, corner: tmp_path / "p")
    monkeypatch.setattr(plots, "printed_params", lambda path: {"temp_run": "27"})
    monkeypatch.setattr(plots, "model_points", fake_model)
    monkeypatch.setattr(plots, "band_points", lambda log: ([12.0] * 3, [35.0] * 3))
    plots.plot_band(tmp_path, tmp_path / "band.png", "synthetic")
    assert asked and all(len(point) == 4 and point[3] == "11" for point in asked)
    assert (tmp_path / "band.png").exists()


# BOTH VARIANTS
def write_band_log(folder, pout, pae):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(
        f"pout_{tag}_dbm = {level}\npae_{tag}_pct = {share}\n"
        for tag, level, share in zip(("2405", "2440", "2480"), pout, pae)))


def test_variant_plot_reads_both_runs_at_tt_and_ss_hot(tmp_path):
    for corner in ("tt", "ss_hot"):
        write_band_log(tmp_path / "single" / "spec" / "pout" / f"{corner}_vdd_1.7",
                       (12, 11.9, 11.8), (36, 35, 34))
        write_band_log(tmp_path / "diff" / "spec" / "diff_pout" / f"{corner}_vdd_1.7",
                       (14.7, 14.6, 14.5), (34, 33, 32))
    plots = load_plots()
    assert plots.variant_points(tmp_path / "diff", "diff_pout", "ss_hot", 1.7) == (
        [14.7, 14.6, 14.5], [34, 33, 32])
    result = run_plot("variants", tmp_path / "single", tmp_path / "diff",
                      tmp_path / "variants.png", "--caption", "synthetic")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "variants.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_variant_plot_refuses_a_missing_corner(tmp_path):
    write_band_log(tmp_path / "single" / "spec" / "pout" / "tt_vdd_1.7", (12, 12, 12), (36,) * 3)
    write_band_log(tmp_path / "diff" / "spec" / "diff_pout" / "tt_vdd_1.7", (14, 14, 14), (33,) * 3)
    result = run_plot("variants", tmp_path / "single", tmp_path / "diff",
                      tmp_path / "variants.png")
    assert result.returncode != 0
    assert "ss_hot_vdd_1.7" in result.stderr
    assert not (tmp_path / "variants.png").exists()
