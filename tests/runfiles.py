"""Helpers the measurement tests share: loading a script as a module and writing ngspice
wrdata-style tables (a header of column names, a complex column written as two)."""
import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_script(path, name):
    """The script at path (absolute, or below the project root) as a module called name."""
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_dat(path, columns):
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.12e")
    return path
