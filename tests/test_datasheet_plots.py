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


def test_mode_plot_is_a_small_png(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_doc_tables import mode_lines
    values = tmp_path / "values.csv"
    values.write_text("\n".join(mode_lines()) + "\n")
    result = run_plot("modes", values, tmp_path / "modes.png", "--caption", "synthetic")
    assert result.returncode == 0, result.stderr
    data = (tmp_path / "modes.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


def test_mode_plot_refuses_a_missing_figure(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_doc_tables import mode_lines
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in mode_lines()
                                if not line.startswith("model_pout_code_01_sheet,ff_hot,")) + "\n")
    result = run_plot("modes", values, tmp_path / "modes.png")
    assert result.returncode != 0
    assert "no figure for model_pout_code_01_sheet at ff_hot" in result.stderr
    assert not (tmp_path / "modes.png").exists()
