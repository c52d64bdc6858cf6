#!/usr/bin/env python3
import argparse
import shutil
import tempfile
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pameas  # noqa: E402
import model_bench  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402

WAVE_COLUMNS = ("time", "drain", "mid", "gate")
WAVE_LABELS = {"drain": "drain (D)", "mid": "MID", "gate": "switch gate (G1)"}
FIGURE_SIZE = (6.0, 3.2)          # inches, at DPI keeps a PNG near 40 kB
DPI = 110


def save(figure, png, caption):
    # the caption names the run that made the figure
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def finish(figure, axes, png, caption):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, frameon=False)
    save(figure, png, caption)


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


# MODEL AGAINST TRANSISTORS
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BAND_TAGS = ("2405", "2440", "2480")
SWEEP_FREQS = np.linspace(2.38e9, 2.50e9, 13)
SWEEP_SUPPLIES = np.linspace(1.6, 2.0, 9)
SWEEP_TEMPS = np.linspace(-40.0, 105.0, 8)
FULL_POWER = model_bench.CODES[0]      # the band and sweep plots are of code 11


def printed_figures(path):
    # "name = number" lines, as the benches print them
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise pameas.MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise pameas.MeasureError(f"{path.name}: garbled line {line.strip()}") from None
    if not figures:
        raise pameas.MeasureError(f"{path} prints no figure")
    return figures


def band_points(post_log):
    figures = printed_figures(post_log)
    try:
        return ([figures[f"pout_{tag}_dbm"] for tag in BAND_TAGS],
                [figures[f"pae_{tag}_pct"] for tag in BAND_TAGS])
    except KeyError as missing:
        raise pameas.MeasureError(f"{post_log} has no figure {missing}") from None


def model_points(params, points):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(params, folder / "pa_model.params")
        return model_bench.run_model(folder, points)


def model_params(signoff, corner):
    path = Path(signoff) / "spec" / "model" / corner / "pa_model.params"
    if not path.is_file():
        raise pameas.MeasureError(f"no model parameters at {path}")
    return path


def plot_band(signoff, png, caption, supply=1.7):
    freqs_ghz = [float(tag) / 1e3 for tag in BAND_TAGS]
    figure, (pout_axes, pae_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        params = model_params(signoff, corner)
        temp = float(printed_params(params)["temp_run"])
        points = [(supply, temp, float(freq), FULL_POWER) for freq in SWEEP_FREQS]
        model = model_points(params, points)
        pout_axes.plot(SWEEP_FREQS / 1e9, [model[p]["pout_dbm"] for p in points], color=color,
                       linewidth=1.2, label=f"{corner} model")
        pae_axes.plot(SWEEP_FREQS / 1e9, [model[p]["pae_pct"] for p in points], color=color,
                      linewidth=1.2)
        pout, pae = band_points(Path(signoff) / "spec" / "pout" / f"{corner}_vdd_{supply}"
                                / "post.log")
        pout_axes.plot(freqs_ghz, pout, "o", color=color, markersize=4)
        pae_axes.plot(freqs_ghz, pae, "o", color=color, markersize=4)
    pout_axes.set_ylabel(f"Pout at {supply} V (dBm)")
    pae_axes.set_ylabel(f"PAE at {supply} V (%)")
    for axes in (pout_axes, pae_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
    pout_axes.legend(fontsize=6.5, frameon=False, ncol=2)
    save(figure, png, caption)


# BOTH VARIANTS
VARIANT_CORNERS = ("tt", "ss_hot")


def variant_points(run, bench, corner, supply):
    return band_points(Path(run) / "spec" / bench / f"{corner}_vdd_{supply}" / "post.log")


def plot_variants(single, differential, png, caption, supply=1.7):
    """Pout and PAE over the band of the single-ended IP (pout bench of a signoff run of
    signoff/pa.toml) and of the differential IP (diff_pout of make diff-corners)."""
    freqs_ghz = [float(tag) / 1e3 for tag in BAND_TAGS]
    figure, (pout_axes, pae_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for index, corner in enumerate(VARIANT_CORNERS):
        for run, bench, label, style in ((single, "pout", "single-ended", "o-"),
                                         (differential, "diff_pout", "differential", "s--")):
            pout, pae = variant_points(run, bench, corner, supply)
            pout_axes.plot(freqs_ghz, pout, style, color=f"C{index}", markersize=4,
                           linewidth=1.2, label=f"{label}, {corner}")
            pae_axes.plot(freqs_ghz, pae, style, color=f"C{index}", markersize=4, linewidth=1.2)
    pout_axes.set_ylabel(f"Pout at {supply} V (dBm)")
    pae_axes.set_ylabel(f"PAE at {supply} V (%)")
    for axes in (pout_axes, pae_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
    pout_axes.legend(fontsize=6.5, frameon=False)
    save(figure, png, caption)


def printed_params(path):
    words = Path(path).read_text().split()
    values = {}
    for index, word in enumerate(words[:-2]):
        if word == "scalar":
            values[words[index + 1]] = words[index + 2]
    return values


def plot_sweeps(signoff, datasheet, png, caption, freq=2.44e9):
    params = model_params(signoff, "tt")
    temp_run = float(printed_params(params)["temp_run"])
    supply_points = [(float(v), temp_run, freq, FULL_POWER) for v in SWEEP_SUPPLIES]
    temp_points = [(1.8, float(t), freq, FULL_POWER) for t in SWEEP_TEMPS]
    model = model_points(params, supply_points + temp_points)

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2))
    supply_axes, temp_axes = axes
    supply_axes.plot(SWEEP_SUPPLIES, [model[p]["pout_dbm"] for p in supply_points], "C0",
                     label="Pout, model")
    temp_axes.plot(SWEEP_TEMPS, [model[p]["pout_dbm"] for p in temp_points], "C0",
                   label="Pout, model")
    twin_supply = supply_axes.twinx()
    twin_temp = temp_axes.twinx()
    twin_supply.plot(SWEEP_SUPPLIES, [model[p]["pae_pct"] for p in supply_points], "C1",
                     label="PAE, model")
    twin_temp.plot(SWEEP_TEMPS, [model[p]["pae_pct"] for p in temp_points], "C1",
                   label="PAE, model")

    # transistor points at 2.44 GHz: tt at 1.7 and 1.9 V, and tt at 1.8 V over temperature
    for supply in (1.7, 1.9):
        figures = printed_figures(Path(signoff) / "spec" / "pout" / f"tt_vdd_{supply}" / "post.log")
        supply_axes.plot(supply, figures["pout_2440_dbm"], "o", color="C0", markersize=4)
        twin_supply.plot(supply, figures["pae_2440_pct"], "s", color="C1", markersize=4)
    for corner, temp in (("tt_cold", -40.0), ("tt", 27.0), ("tt_hot", 105.0)):
        figures = printed_figures(Path(datasheet) / f"band_{corner}" / "spec" / "band" / corner
                                  / "post.log")
        temp_axes.plot(temp, figures["pout_2440_dbm"], "o", color="C0", markersize=4)
        twin_temp.plot(temp, figures["pae_2440_pct"], "s", color="C1", markersize=4)

    supply_axes.set_xlabel("VDD at 27 C (V)")
    temp_axes.set_xlabel("temperature at 1.8 V (C)")
    for pout_axes, pae_axes in ((supply_axes, twin_supply), (temp_axes, twin_temp)):
        pout_axes.set_ylabel("Pout (dBm)", color="C0")
        pae_axes.set_ylabel("PAE (%)", color="C1")
        pout_axes.grid(True, linewidth=0.4, alpha=0.5)
    supply_axes.legend(fontsize=6.5, frameon=False, loc="upper left")
    twin_supply.legend(fontsize=6.5, frameon=False, loc="lower right")
    save(figure, png, caption)


# POWER MODES
def model_codes(values_path, datasheet, found):
    """{(quantity, code, corner): value} of the model at every corner: tt from the sign-off
    run's values.csv, the others from the model_codes runs of make datasheet-runs."""
    model = {}
    codes = datasheet_table.MODE_CODES
    for corner in CORNERS:
        if corner == datasheet_table.MODEL_CORNER:
            for quantity in ("model_pout", "model_pdc"):
                for code in codes:
                    model[(quantity, code, corner)] = found[(quantity, code, corner)][0]
            continue
        log = Path(datasheet) / f"model_{corner}" / "spec" / "model_codes" / corner / "command.log"
        figures = printed_figures(log)
        for quantity, name in (("model_pout", "model_pout_code_{}_dbm"),
                               ("model_pdc", "model_pdc_code_{}_mw")):
            for code in codes:
                key = name.format(code)
                if key not in figures:
                    raise pameas.MeasureError(f"{log} has no figure {key}")
                model[(quantity, code, corner)] = figures[key]
    return model


def plot_modes(values_path, datasheet, png, caption):
    # Pout and PDC against the code at each corner: the model's four codes joined by lines,
    # the transistor points of the level bench on top
    try:
        found = datasheet_table.mode_figures(
            results_table.read_values(values_path, datasheet_table.SOURCES), values_path)
    except SystemExit as error:
        raise pameas.MeasureError(str(error)) from None
    model = model_codes(values_path, datasheet, found)
    codes = datasheet_table.MODE_CODES
    x = np.arange(len(codes))
    figure, (pout_axes, pdc_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2))
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        for axes, quantity in ((pout_axes, "pout"), (pdc_axes, "pdc")):
            lines = [model[(f"model_{quantity}", code, corner)] for code in codes]
            points = [found[(quantity, code, corner)][0] for code in codes]
            axes.plot(x, lines, color=color, linewidth=1.2,
                      label=f"{corner} model" if axes is pout_axes else None)
            axes.plot(x, points, "o", color=color, markersize=4)
    pout_axes.set_ylabel("Pout at 2.44 GHz (dBm)")
    pdc_axes.set_ylabel("DC power at 2.44 GHz (mW)")
    for axes in (pout_axes, pdc_axes):
        axes.set_xticks(x, [f"code {code}" for code in codes])
        axes.grid(True, linewidth=0.4, alpha=0.5)
    pout_axes.legend(fontsize=6.5, frameon=False)
    save(figure, png, caption)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py",
                                     description="Draw the datasheet plots.")
    plots = parser.add_subparsers(dest="plot", required=True)
    waves = plots.add_parser("waveforms", help="drain, MID and switch gate over a few cycles")
    waves.add_argument("data", type=Path)
    waves.add_argument("png", type=Path)
    waves.add_argument("--caption", default="")
    band = plots.add_parser("band", help="Pout and PAE against frequency, model and transistors")
    band.add_argument("signoff", type=Path, help="a signoff run folder of signoff/pa.toml")
    band.add_argument("png", type=Path)
    band.add_argument("--caption", default="")
    sweeps = plots.add_parser("sweeps", help="Pout and PAE against supply and temperature")
    sweeps.add_argument("signoff", type=Path, help="a signoff run folder of signoff/pa.toml")
    sweeps.add_argument("datasheet", type=Path, help="the folder of make datasheet-runs")
    sweeps.add_argument("png", type=Path)
    sweeps.add_argument("--caption", default="")
    mode_plot = plots.add_parser("modes", help="Pout and DC power against the power code")
    mode_plot.add_argument("values", type=Path, help="values.csv of a signoff run of signoff/pa.toml")
    mode_plot.add_argument("datasheet", type=Path, help="the folder of make datasheet-runs")
    mode_plot.add_argument("png", type=Path)
    mode_plot.add_argument("--caption", default="")
    variants = plots.add_parser("variants", help="Pout and PAE over the band of both variants")
    variants.add_argument("single", type=Path, help="a signoff run folder of signoff/pa.toml")
    variants.add_argument("differential", type=Path, help="the folder of make diff-corners")
    variants.add_argument("png", type=Path)
    variants.add_argument("--caption", default="")
    args = parser.parse_args(argv)
    try:
        if args.plot == "variants":
            plot_variants(args.single, args.differential, args.png, args.caption)
        elif args.plot == "waveforms":
            plot_waveforms(args.data, args.png, args.caption)
        elif args.plot == "modes":
            plot_modes(args.values, args.datasheet, args.png, args.caption)
        elif args.plot == "band":
            plot_band(args.signoff, args.png, args.caption)
        else:
            plot_sweeps(args.signoff, args.datasheet, args.png, args.caption)
    except pameas.MeasureError as error:
        print(f"datasheet_plots {args.plot}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
