# Measurement table reader

import math
import sys

import numpy as np


class InputError(Exception):
    pass


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError("not a text file") from None


def read_table(path, columns):
    lines = read_lines(path)

    # Skip comments and blank lines
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text and not text.startswith("#"):
            rows.append((number, text.split()))
    if not rows:
        raise InputError("no header line")
    header_line, header = rows[0]
    body = rows[1:]
    if not body:
        raise InputError("no data rows")

    # Locate the columns by exact name
    index = {}
    for name in columns:
        count = header.count(name)
        if count == 0:
            raise InputError(f"missing column '{name}' (header: {' '.join(header)})")
        if count > 1:
            raise InputError(f"column '{name}' appears {count} times in the header")
        index[name] = header.index(name)

    # Parse every field, so a garbled column fails even when unused
    values = np.empty((len(body), len(header)))
    for row, (number, fields) in enumerate(body):
        if len(fields) != len(header):
            raise InputError(
                f"line {number} has {len(fields)} fields, the header on line {header_line} has {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"line {number}: '{field}' is not finite")
            values[row, column] = value

    return {name: values[:, index[name]] for name in columns}


def integer_codes(values, low=-16, high=16):
    rounded = np.rint(values)
    for value, code in zip(values, rounded):
        if abs(value - code) > 1e-6:
            raise InputError(f"code {value:g} is not an integer")
        if not low <= code <= high:
            raise InputError(f"code {code:.0f} is outside {low}..{high}")
    return rounded.astype(int)


def check_each_once(codes, expected):
    present = list(codes)
    missing = [code for code in expected if code not in present]
    doubled = sorted({code for code in present if present.count(code) > 1})
    if missing:
        raise InputError("missing code " + ", ".join(str(code) for code in missing))
    if doubled:
        raise InputError("code " + ", ".join(str(code) for code in doubled) + " appears more than once")


def check_increasing(time, name):
    steps = np.diff(time)
    if np.any(steps <= 0):
        position = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise InputError(f"column '{name}' does not increase at data row {position + 1}")


def run(program, path, measure):
    print(f"{program}: reading {path}", flush=True)
    try:
        figures = measure()
    except InputError as error:
        print(f"{program}: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.7g}")
    return 0
