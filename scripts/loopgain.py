#!/usr/bin/env python3
# Phase margin of measured loop gains

import argparse
import sys

import numpy as np

from table import InputError, check_increasing, read_table, run

LOW_PHASE_LIMIT = 45.0


def loop_names(path):
    """The loops in a table whose header is freq, then NAME_re and NAME_im for each loop."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise InputError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError("not a text file") from None
    if not lines:
        raise InputError("no header line")
    header = lines[0]
    names = [column[:-3] for column in header if column.endswith("_re")]
    if not names:
        raise InputError("no NAME_re column in the header")
    for name in names:
        if f"{name}_im" not in header:
            raise InputError(f"column '{name}_re' has no '{name}_im'")
    for column in header:
        if column != "freq" and not (column.endswith("_re") or column.endswith("_im")):
            raise InputError(f"unknown column '{column}'")
        if column.endswith("_im") and column[:-3] not in names:
            raise InputError(f"column '{column}' has no '{column[:-3]}_re'")
    return names


def margins(freq, gain, name):
    """Unity-gain crossings and the phase margin at each, for one loop's gain T = -return / injected."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise InputError(f"loop {name} has a zero gain point")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Check that the loop is negative feedback at its lowest frequency
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise InputError(f"loop {name} starts at {phase[0]:.1f} degrees, not near 0: not negative feedback")
    if magnitude[0] <= 1:
        raise InputError(f"loop {name} has a gain of {magnitude[0]:.3g} at {freq[0]:.3g} Hz, no unity crossing")

    # Interpolate every fall through unity in log frequency and log gain
    level = np.log10(magnitude)
    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if falls.size == 0:
        raise InputError(f"loop {name} stays above unity gain up to {freq[-1]:.3g} Hz")
    crossings = []
    for index in falls:
        fraction = level[index] / (level[index] - level[index + 1])
        logf = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((10 ** logf, 180.0 + at))
    return crossings


def measure(args):
    names = loop_names(args.file)
    table = read_table(args.file, ["freq"] + [f"{name}_{part}" for name in names for part in ("re", "im")])
    freq = table["freq"]
    check_increasing(freq, "freq")
    if freq[0] <= 0:
        raise InputError("frequencies must be positive")
    print(f"loopgain: {len(names)} loops, {len(freq)} points from {freq[0]:.3g} to {freq[-1]:.3g} Hz", flush=True)

    # Take each loop's worst crossing, then the worst loop
    figures = []
    worst = None
    for name in names:
        crossings = margins(freq, table[f"{name}_re"] + 1j * table[f"{name}_im"], name)
        ugf, margin = min(crossings, key=lambda crossing: crossing[1])
        figures += [(f"pm_{name}_deg", margin), (f"ugf_{name}_mhz", ugf / 1e6)]
        if worst is None or margin < worst[1]:
            worst = (name, margin, ugf)
    print(f"loopgain: worst loop {worst[0]}", flush=True)
    return figures + [("phase_margin_deg", worst[1]), ("ugf_mhz", worst[2] / 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the loop gains in a table.")
    parser.add_argument("file", help="table with freq (Hz) and NAME_re, NAME_im of T = -return / injected for each loop")
    args = parser.parse_args(argv)
    return run("loopgain", args.file, lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
