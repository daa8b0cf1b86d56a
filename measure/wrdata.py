import argparse
import math
import os
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FOREIGN = re.compile(r"[^0-9eE+\-.\s]")


class MeasureError(Exception):
    pass


def resolve(path):
    if os.path.isabs(path):
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"{path}: SIGNOFF_DIR is not set and the path is relative")
    return os.path.join(folder, path)


def _is_number(token):
    return NUMBER.fullmatch(token) is not None


def _group_columns(names, path):
    # A complex vector is written as two adjacent columns under one name
    # (real, imaginary). Copies of the scale may recur, and are checked
    # against it later. Any other repeated name is ambiguous.
    groups = []
    index = 1
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise MeasureError(f"{path}: column {name} appears {width} times in a row")
        groups.append((name, index, width))
        index += width
    seen = set()
    for name, _, _ in groups:
        if name in seen and name != names[0]:
            raise MeasureError(f"{path}: column {name} appears twice apart")
        seen.add(name)
    return groups


def read(path, scale, columns):
    """Return {name: real array} for the scale and the named columns."""
    path = resolve(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header; write with 'set wr_vecnames'")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale}")
    groups = _group_columns(names, path)

    # One pass over the text for foreign characters (nan, inf, stray words)
    # is much faster than a pattern match per field on 600k-row transients.
    body = "\n".join(lines[1:])
    foreign = FOREIGN.search(body)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} fields, header has {len(names)}")
        rows.append(tokens)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    try:
        if foreign:
            raise ValueError
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, tokens in enumerate(rows, start=2):
            for token in tokens:
                if not _is_number(token):
                    raise MeasureError(f"{path}:{number}: '{token}' is not a finite number")
        raise MeasureError(f"{path}: unreadable number in the data") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")

    x = data[:, 0]
    if scale == "time":
        if x[0] < 0 or np.any(np.diff(x) < 0):
            raise MeasureError(f"{path}: time is negative or runs backwards")
        if x[-1] <= x[0]:
            raise MeasureError(f"{path}: time does not advance")
    else:
        if x[0] <= 0 or np.any(np.diff(x) <= 0):
            raise MeasureError(f"{path}: {scale} is not positive and strictly increasing")

    table = {scale: x}
    for name, index, width in groups:
        if name == scale:
            copy_ok = np.allclose(data[:, index], x, rtol=1e-6, atol=0)
            if width == 2:
                copy_ok = copy_ok and not np.any(data[:, index + 1])
            if not copy_ok:
                raise MeasureError(f"{path}: second {scale} column differs from the scale")
            continue
        if name in columns and width == 2:
            raise MeasureError(f"{path}: column {name} is complex, expected a real vector")
        if width == 1:
            table[name] = data[:, index]

    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(
            f"{path}: missing column {', '.join(missing)} (header: {' '.join(names)})")
    return table


def signoff_environment(names, files=("SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The variables that signoff sets for a command bench, each present, and the files
    among them on disk."""
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set; run this through signoff")
        values[name] = value
    for name in files:
        if not os.path.isfile(values[name]):
            raise MeasureError(f"{name} names a missing file: {values[name]}")
    return values


def supply(value):
    """VDD from the command line, else from SIGNOFF_VDD."""
    if value is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("VDD unknown: give --vdd or set SIGNOFF_VDD")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"VDD must be positive, got {value}")
    return value


def run(module, measure):
    """Call measure(), which returns [(name, value)], and print the figures.

    Nothing is printed unless every figure was computed, so a failed
    measurement never leaves a partial set behind it.
    """
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        sys.exit(1)
    # Fixed decimals keep a residue such as 3e-06 dB from reading like a
    # figure printed without its unit prefix.
    for name, value in figures:
        text = f"{value:.5f}"
        if float(text) == 0:
            text = f"{0.0:.5f}"
        print(f"{name} = {text}")


def single_file_main(module, measure, default_file, columns, argv=None):
    """Command line of a measurement that reads one time-domain file."""
    parser = argparse.ArgumentParser(prog=module)
    parser.add_argument("--file", default=default_file,
                        help="relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)
    run(module, lambda: measure(read(args.file, "time", columns)))


def note(module, text):
    print(f"{module}: {text}", file=sys.stderr)
