import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pameas import MeasureError

# CONSTANTS
# log lines that make a run's results worthless, as signoff reads its own runs
FAILURES = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                      r"interrupted due to error|timestep too small|no such command|"
                      r"is not a valid .* line|^\s*undefined parameter|unable to open",
                      re.IGNORECASE)
TOKEN = re.compile(r"\$[A-Z][A-Z0-9_]*")


# DECKS
def fill(source, tokens, target):
    """Write the template source to target with its tokens replaced. A token left over stops
    the bench."""
    text = Path(source).read_text()
    for token, value in tokens.items():
        text = text.replace(token, value)
    left = TOKEN.findall(text)
    if left:
        raise MeasureError(f"{Path(source).name} keeps a token that was not replaced: {left[0]}")
    target = Path(target)
    target.write_text(text)
    return target


def run_deck(deck):
    """ngspice in batch on the deck, in the deck's folder, into a log beside it."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if done.returncode != 0 or failures:
        first = failures[0] if failures else f"exit status {done.returncode}"
        raise MeasureError(f"{deck.name} failed: {first} (see {log})")
    return text


# JOBS
def side_by_side(function, calls, workers=None):
    """Call the function once for each argument tuple, all at once or at most workers at a
    time. Every call runs to its end; the first error, in the order of the calls, is raised
    after all have finished."""
    with ThreadPoolExecutor(max_workers=workers or len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for arguments in calls]
    return [future.result() for future in futures]


def signoff_environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}
