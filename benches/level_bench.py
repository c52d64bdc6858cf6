#!/usr/bin/env python3
import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pameas  # noqa: E402
import spicejobs  # noqa: E402
from pameas import MeasureError  # noqa: E402

# CONSTANTS
DECK = ROOT / "benches" / "level.sp"
FREQ = 2.44e9
VC2 = "v(xdut.xcore.vc2)"
STOP_TOL = 1e-12    # seconds

# Code 11 runs as long as func. The low codes run to 400 ns: in the boost window VB3 rises
# toward its code-11 value and then settles to the lower value of the low codes, and the
# code current, set from VB3 at a low overdrive, follows it. On the extracted core code 00
# was still moving 0.04 to 0.06 dB in the last 30 ns of a 270 ns run at tt.
STOPS = {"11": 270e-9, "10": 400e-9, "01": 400e-9, "00": 400e-9}


# RUNNING
def write_deck(folder, code, header, netlist, deck=None):
    deck = Path(deck or DECK)
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": str(ROOT),
              "$MODE1": code[0], "$MODE0": code[1], "$STOP": f"{STOPS[code] * 1e9:g}n"}
    return spicejobs.fill(deck, tokens, folder / deck.name)


def last_time(path):
    lines = [line for line in pameas.read_text(path).splitlines() if line.strip()]
    try:
        return float(lines[-1].split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path} has no last time point") from None


def run_code(folder, code, env, template=None):
    """One code in its own folder; its trace is copied into the bench folder."""
    job = folder / f"code_{code}"
    job.mkdir(exist_ok=True)
    deck = write_deck(job, code, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], template)
    try:
        spicejobs.run_deck(deck)
    except MeasureError as error:
        raise MeasureError(f"code {code}: {error}") from None

    trace = job / f"level_{code}.dat"
    if not trace.exists():
        raise MeasureError(f"code {code} wrote no {trace.name} (see {job})")
    stop = last_time(trace)
    if abs(stop - STOPS[code]) > STOP_TOL:
        raise MeasureError(f"code {code} ends at {stop * 1e9:.3f} ns, not at "
                           f"{STOPS[code] * 1e9:g} ns (see {job})")
    shutil.copyfile(trace, folder / trace.name)


def run_codes(folder, env, codes=pameas.MODE_CODES, template=None):
    """The codes side by side, one ngspice thread each."""
    spicejobs.side_by_side(run_code, [(folder, code, env, template) for code in codes])


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="pipcasc level bench")
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template")
    parser.add_argument("--codes", type=pameas.code_list, default=list(pameas.MODE_CODES))
    parser.add_argument("--vc2", default=VC2, help="the VC2 vector of the runs")
    parser.add_argument("--pin-mw", default="1", help="available input power")
    args = parser.parse_args(argv)
    try:
        env = spicejobs.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        folder = Path(env["SIGNOFF_DIR"])
        for code in pameas.MODE_CODES:
            (folder / f"level_{code}.dat").unlink(missing_ok=True)
        run_codes(folder, env, args.codes, args.deck)
    except MeasureError as error:
        pameas.note(f"level_bench: error: {error}")
        return 1
    return pameas.main(["level", "--dir", str(folder), "--freq", f"{FREQ:g}", "--vc2", args.vc2,
                        "--codes", ",".join(args.codes), "--pin-mw", args.pin_mw])


if __name__ == "__main__":
    sys.exit(main())
