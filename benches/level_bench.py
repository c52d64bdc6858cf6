#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pameas  # noqa: E402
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

FAILURES = re.compile(r"^\s*error|simulation interrupted|aborted|timestep too small|"
                      r"undefined parameter|unable to open|is not a valid|no such command",
                      re.IGNORECASE)


# RUNNING
def write_deck(folder, code, header, netlist):
    text = DECK.read_text()
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": str(ROOT),
              "$MODE1": code[0], "$MODE0": code[1], "$STOP": f"{STOPS[code] * 1e9:g}n"}
    for token, value in tokens.items():
        text = text.replace(token, value)
    left = re.findall(r"\$[A-Z][A-Z0-9_]*", text)
    if left:
        raise MeasureError(f"{DECK.name} keeps a token that was not replaced: {left[0]}")
    deck = folder / DECK.name
    deck.write_text(text)
    return deck


def last_time(path):
    lines = [line for line in pameas.read_text(path).splitlines() if line.strip()]
    try:
        return float(lines[-1].split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path} has no last time point") from None


def run_code(folder, code, env):
    """One code in its own folder; its trace is copied into the bench folder."""
    job = folder / f"code_{code}"
    job.mkdir(exist_ok=True)
    deck = write_deck(job, code, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    log = job / "level.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=job, stdout=out,
                              stderr=subprocess.STDOUT)
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if FAILURES.search(line)]
    if done.returncode != 0 or failures:
        first = failures[0].strip() if failures else f"exit status {done.returncode}"
        raise MeasureError(f"code {code} failed: {first} (see {log})")

    trace = job / f"level_{code}.dat"
    if not trace.exists():
        raise MeasureError(f"code {code} wrote no {trace.name} (see {log})")
    stop = last_time(trace)
    if abs(stop - STOPS[code]) > STOP_TOL:
        raise MeasureError(f"code {code} ends at {stop * 1e9:.3f} ns, not at "
                           f"{STOPS[code] * 1e9:g} ns (see {log})")
    shutil.copyfile(trace, folder / trace.name)


def run_codes(folder, env, codes=pameas.MODE_CODES):
    """The codes side by side, one ngspice thread each. Every code runs to its end; the first
    error, in the order of the codes, is raised after all have finished."""
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        futures = [pool.submit(run_code, folder, code, env) for code in codes]
    for future in futures:
        future.result()


# MAIN
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    argparse.ArgumentParser(description="pipcasc level bench").parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        for code in pameas.MODE_CODES:
            (folder / f"level_{code}.dat").unlink(missing_ok=True)
        run_codes(folder, env)
    except MeasureError as error:
        pameas.note(f"level_bench: error: {error}")
        return 1
    return pameas.main(["level", "--dir", str(folder), "--freq", f"{FREQ:g}", "--vc2", VC2])


if __name__ == "__main__":
    sys.exit(main())
