"""Reader for ngspice wrdata tables"""
import math
import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement could not be made from its input."""


def run_dir():
    # locate the bench folder that signoff hands to post scripts
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def key_of(name):
    """Column key: lower case, with a node voltage's v( ) taken off, as wrdata writes saved nodes."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Columns(dict):
    """Columns looked up by key_of(name), so v(node) and node find the same column."""

    def __getitem__(self, name):
        return super().__getitem__(key_of(name))

    def __contains__(self, name):
        return super().__contains__(key_of(name))


def read(path, required=()):
    """Return {key: column} from a table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    table = np.array(rows)
    columns = Columns()
    for index, name in enumerate(names):
        key = key_of(name)
        if key in columns and not np.array_equal(columns[key], table[:, index]):
            raise MeasureError(f"{path}: two different columns named {name}")
        columns.setdefault(key, table[:, index])
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return columns


def emit(name, value, digits=6):
    # print a figure in the form that signoff judges
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
