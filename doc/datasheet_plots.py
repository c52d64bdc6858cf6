#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("pameas", ROOT / "benches" / "pameas.py")
pameas = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pameas)

WAVE_COLUMNS = ("time", "drain", "mid", "gate")
WAVE_LABELS = {"drain": "drain (D)", "mid": "MID", "gate": "switch gate (G1)"}
FIGURE_SIZE = (6.0, 3.2)          # inches, at DPI keeps a PNG near 40 kB
DPI = 110


def finish(figure, axes, png, caption):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, frameon=False)
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# DRAIN WAVEFORMS
def plot_waveforms(data, png, caption):
    table = pameas.read_table(data)
    columns = {name: table.real(name) for name in WAVE_COLUMNS}
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for name in WAVE_COLUMNS[1:]:
        axes.plot(columns["time"] * 1e12, columns[name], linewidth=1.2, label=WAVE_LABELS[name])
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("voltage to die VSS (V)")
    axes.set_xlim(0, columns["time"][-1] * 1e12)
    finish(figure, axes, png, caption)


# SWEEPS
def plot_sweep(x, series, xlabel, ylabel, png, caption):
    # series maps a label to values over x, one line each (Pout or PAE against frequency,
    # supply or temperature)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for label, values in series.items():
        if len(values) != len(x):
            raise pameas.MeasureError(f"{label}: {len(values)} values for {len(x)} points")
        axes.plot(x, values, marker="o", markersize=3, linewidth=1.2, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    finish(figure, axes, png, caption)


def plot_pout_frequency(freqs, pout_dbm, png, caption):
    plot_sweep(np.asarray(freqs) / 1e9, {"Pout": pout_dbm}, "frequency (GHz)",
               "Pout (dBm)", png, caption)


def plot_pae_frequency(freqs, pae_pct, png, caption):
    plot_sweep(np.asarray(freqs) / 1e9, {"PAE": pae_pct}, "frequency (GHz)", "PAE (%)",
               png, caption)


def plot_pout_supply(vdd, pout_by_temp, png, caption):
    plot_sweep(vdd, pout_by_temp, "VDD (V)", "Pout (dBm)", png, caption)


def plot_pae_supply(vdd, pae_by_temp, png, caption):
    plot_sweep(vdd, pae_by_temp, "VDD (V)", "PAE (%)", png, caption)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py",
                                     description="Draw the datasheet plots.")
    plots = parser.add_subparsers(dest="plot", required=True)
    waves = plots.add_parser("waveforms", help="drain, MID and switch gate over a few cycles")
    waves.add_argument("data", type=Path)
    waves.add_argument("png", type=Path)
    waves.add_argument("--caption", default="")
    args = parser.parse_args(argv)
    try:
        plot_waveforms(args.data, args.png, args.caption)
    except pameas.MeasureError as error:
        print(f"datasheet_plots {args.plot}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
