# ==============================================================================
# records.py      readers for ngspice wrdata records and plan files
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def read_plan(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: plan file is missing")
    text = path.read_text()
    # the deck writes the plan as one echoed line, so a file cut inside a
    # value lacks its closing newline
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: plan file is cut short (no closing newline)")
    words = text.split()
    if not words or len(words) % 2:
        raise MeasureError(f"{path}: expected name and value pairs, got {len(words)} words")
    plan = {}
    for name, text in zip(words[::2], words[1::2]):
        try:
            plan[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: value of {name} is not a number: {text!r}") from None
    missing = [name for name in required if name not in plan]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing from the plan")
    return plan


def read_record(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: first line is not a header starting with 'time'")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data line ({error})") from None
    if data.shape[0] < 16:
        raise MeasureError(f"{path}: only {data.shape[0]} data rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} data columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: record holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase monotonically")
    names = [name.lower() for name in header]
    record = {"time": time}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: column {column} is missing (have {', '.join(header)})")
        record[column] = data[:, names.index(column.lower())]
    return record


def report(tag, measure):
    """Prints a measurement's figures, or its error and a non-zero status."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0
