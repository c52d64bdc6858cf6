#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import pameas  # noqa: E402
from pameas import MeasureError  # noqa: E402

# CONSTANTS
CODE = model_bench.CODES[0]
BAND = model_bench.BAND
DRIVE_FREQ = model_bench.DRIVE_FREQ
LOW_SUPPLY = model_bench.LOW_SUPPLY
HALVES = 2
PARITIES = ("odd", "even")    # network runs, drains in antiphase and in phase
MAIN_JOBS = (("m1", ("switch_m1",)), ("m2", ("switch_m2",)),
             ("ac", ("core_ac", "network_diff_ac", "network_mid_diff_ac", "drive_diff_ac")),
             ("drive", ("drive_diff_tran",)))
BAND_DECK = "band_diff_tran"
BAND_FREQ = "band_freq.spice"  # included by band_diff_tran.sp
BAND_DATA = "band.dat"
# half A's switch gate; the tap coil feeds both output stages
DRIVE_COLUMNS = {"gate": "v(xdut.g1a)", "outputs": ("@l.xdut.xout.xlt.l1[i]",),
                 "drivers": ("@l.xdut.xlda.l1[i]", "@l.xdut.xldb.l1[i]")}


# JOBS
def band_folder(folder, freq):
    return Path(folder) / f"band_{pameas.frequency_tag(freq)}"


def jobs_for(folder, compare):
    """The block decks as jobs, and at the compare corner one band run a frequency, each
    folder holding the frequency that its deck includes."""
    folder = Path(folder)
    jobs = [(decks, folder / name, CODE) for name, decks in MAIN_JOBS]
    if compare:
        for freq in BAND:
            band = band_folder(folder, freq)
            band.mkdir(exist_ok=True)
            (band / BAND_FREQ).write_text(f".param freq={freq:.9g}\n")
            jobs.append(((BAND_DECK,), band, CODE))
    return jobs


# PARAMETERS
def collect(folder, logs, vdd, temp):
    params = model_bench.new_params()
    params["scalar"]["halves"] = HALVES
    model_bench.core_tables(params, folder, logs)
    model_bench.network_tables(params, folder, logs["network_ac"], PARITIES)
    model_bench.mid_tables(params, folder, logs["network_mid_ac"], PARITIES)
    drive = model_bench.drive_tables(params, folder, vdd, temp, **DRIVE_COLUMNS)
    return params, drive


# FIGURES
def model_figures(results, vdd, temp):
    supplies = sorted({LOW_SUPPLY, vdd})
    at = {supply: {freq: results[(supply, temp, freq, CODE)] for freq in BAND}
          for supply in supplies}
    figures = [
        ("model_pout_1v7_dbm", min(r["pout_dbm"] for r in at[LOW_SUPPLY].values())),
        ("model_pout_dbm", min(r["pout_dbm"] for r in at[vdd].values())),
        ("model_pae_pct", min(r["pae_pct"] for s in supplies for r in at[s].values())),
        ("model_pdc_mw", at[vdd][DRIVE_FREQ]["pdc_mw"]),
        ("model_h2_max_dbc", max(r["h2_dbc"] for r in at[vdd].values())),
        ("model_h3_max_dbc", max(r["h3_dbc"] for r in at[vdd].values())),
        ("model_wake_ns", at[vdd][DRIVE_FREQ]["wake_ns"]),
    ]
    for freq in BAND:
        figures.append((f"model_pout_{pameas.frequency_tag(freq)}_dbm", at[vdd][freq]["pout_dbm"]))
    return figures, {freq: at[vdd][freq]["pout_dbm"] for freq in BAND}


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="pipcasc model bench, differential stage")
    parser.add_argument("--compare-at", default="tt",
                        help="corner at which the model is compared with the whole stage")
    parser.add_argument("--workers", type=int, default=None,
                        help="block decks run at once, default all")
    args = parser.parse_args(argv)
    try:
        env = model_bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
        (folder / ".spiceinit").write_text(model_bench.SPICEINIT)
        compare = env["SIGNOFF_CORNER"] == args.compare_at

        # a folder used before starts without its readings, which core_ac appends to
        main_folders = [folder / name for name, _ in MAIN_JOBS]
        for path in main_folders:
            for name in model_bench.LOGS.values():
                (path / name).unlink(missing_ok=True)
        model_bench.run_jobs(jobs_for(folder, compare), env, args.workers)
        model_bench.gather(main_folders, folder)

        logs = model_bench.read_logs(folder)
        params, drive = collect(folder, logs, vdd, temp)
        model_bench.write_params(folder / "pa_model.params", params)

        points = [(supply, temp, freq, CODE) for supply in sorted({LOW_SUPPLY, vdd})
                  for freq in BAND]
        figures, model = model_figures(model_bench.run_model(folder, points), vdd, temp)
        figures += [("drive_pout_dbm", drive["pout_dbm"]), ("drive_wake_ns", drive["wake_ns"])]

        if compare:
            transistor = model_bench.transistor_band(folder, f"band_{{tag}}/{BAND_DATA}")
            for freq in BAND:
                figures.append((f"tran_pout_{pameas.frequency_tag(freq)}_dbm", transistor[freq]))
            figures.append(("pout_error_db", model_bench.worst_error(model, transistor)))
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model_diff: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(pameas.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
