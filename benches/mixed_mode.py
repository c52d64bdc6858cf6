#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pameas  # noqa: E402
from pameas import MeasureError, note  # noqa: E402

# CONSTANTS
DATA = "diff_stab.dat"
PORTS = (1, 2, 3)           # RFINP, RFINN, RFOUT
SPAN = (1e9, 10e9)          # Hz, the sweep that the rows judge
SPAN_TOL = 1e-6             # share of the span's ends
WRITTEN_RESOLUTION = 1e-8   # wrdata writes nine digits
MODES = ("dm", "cm")


def s_name(row, column):
    return f"S_{row}_{column}"


# READING
def read_three_port(path):
    table = pameas.read_table(path)
    freq = table.real("frequency")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{table.path.name}: frequency does not rise")
    if freq[0] > SPAN[0] * (1 + SPAN_TOL) or freq[-1] < SPAN[1] * (1 - SPAN_TOL):
        raise MeasureError(f"{table.path.name} covers {freq[0]:.4e} to {freq[-1]:.4e} Hz, "
                           f"not {SPAN[0]:.4e} to {SPAN[1]:.4e} Hz")
    s = {(row, column): table.complex(s_name(row, column)) for row in PORTS for column in PORTS}
    return freq, s


# MIXED MODE
def two_port(s, mode):
    """S11, S21, S12, S22 from the pair's differential (dm) or common-mode (cm) input to
    port 3, with single-ended ports of equal reference impedance."""
    if mode not in MODES:
        raise MeasureError(f"unknown mode {mode}")
    sign = -1.0 if mode == "dm" else 1.0
    s11 = (s[1, 1] + sign * s[1, 2] + sign * s[2, 1] + s[2, 2]) / 2
    s12 = (s[1, 3] + sign * s[2, 3]) / math.sqrt(2)
    s21 = (s[3, 1] + sign * s[3, 2]) / math.sqrt(2)
    return s11, s21, s12, s[3, 3]


def below_resolution(s, mode):
    """Points at which a transmission of the two-port is smaller than the rounding of the
    single-ended terms it is the difference of."""
    _, s21, s12, _ = two_port(s, mode)
    forward = WRITTEN_RESOLUTION * np.maximum(np.abs(s[3, 1]), np.abs(s[3, 2]))
    reverse = WRITTEN_RESOLUTION * np.maximum(np.abs(s[1, 3]), np.abs(s[2, 3]))
    return (np.abs(s21) <= forward) | (np.abs(s12) <= reverse)


def measure(folder):
    freq, s = read_three_port(folder / DATA)
    figures = []
    for mode in MODES:
        k, b1, degenerate = pameas.stability(*two_port(s, mode))
        if degenerate.any():
            note(f"{mode}: |S12 S21| below {pameas.STAB_LOOP_FLOOR:g} at "
                 f"{np.count_nonzero(degenerate)} points, K taken as "
                 f"{pameas.STAB_K_DEGENERATE:g} there")
        rounded = below_resolution(s, mode) & ~degenerate
        if rounded.any():
            note(f"{mode}: a transmission is below the resolution of the written data at "
                 f"{np.count_nonzero(rounded)} points (first at {freq[rounded][0]:.4e} Hz), so "
                 f"K there is large but not exact")
        note(f"{mode}: k_min {np.min(k):.6g} at {freq[np.argmin(k)]:.4e} Hz, "
             f"b1_min {np.min(b1):.6g} at {freq[np.argmin(b1)]:.4e} Hz")
        figures += [(f"{mode}_k_min", float(np.min(k))), (f"{mode}_b1_min", float(np.min(b1)))]
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="mixed_mode.py",
                                     description="K and B1 of the differential and common-mode "
                                                 "two-ports of a three-port sp run.")
    parser.add_argument("--dir", help="run folder, overrides SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        lines = [pameas.format_figure(name, value)
                 for name, value in measure(pameas.run_folder(args))]
    except MeasureError as error:
        note(f"mixed_mode: error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
