#!/usr/bin/env python3
# Spread of the slices' switching instants

import argparse
import sys

import numpy as np

from settling import falling_edges
from table import InputError, check_increasing, read_table, run

SLICES = 16


def crossings(time, signal, start, stop):
    """Times at which a signal crosses its own mid level inside (start, stop)."""
    middle = (signal.min() + signal.max()) / 2
    above = signal > middle
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[(times > start) & (times < stop)]


def spread(time, columns, start, stop, label):
    """Latest less earliest first crossing of every slice, or None when no slice switches."""
    firsts = []
    for slice_index, signal in enumerate(columns):
        found = crossings(time, signal, start, stop)
        firsts.append(found[0] if found.size else None)
    switched = [value for value in firsts if value is not None]
    if not switched:
        return None
    if len(switched) < len(firsts):
        idle = [str(index) for index, value in enumerate(firsts) if value is None]
        raise InputError(f"{label}: slices {', '.join(idle)} do not switch where the others do")
    return max(switched) - min(switched)


def measure(args):
    names = [f"{signal}{index}" for signal in args.signals for index in range(SLICES)]
    table = read_table(args.file, [args.time, args.clock] + names)
    time, clock = table[args.time], table[args.clock]
    check_increasing(time, args.time)

    edges = falling_edges(time, clock)
    print(f"skew: {len(time)} samples, {len(edges)} falling clock edges", flush=True)
    if len(edges) < 2:
        raise InputError(f"{len(edges)} falling clock edges, at least 2 are needed")

    # Time each slice from one falling edge to the next
    worst = 0.0
    transitions = 0
    bounds = list(edges) + [time[-1]]
    for edge, stop in zip(bounds[:-1], bounds[1:]):
        for signal in args.signals:
            columns = [table[f"{signal}{index}"] for index in range(SLICES)]
            value = spread(time, columns, edge, stop, f"{signal} after {edge * 1e9:.4g} ns")
            if value is None:
                continue
            transitions += 1
            worst = max(worst, value)

    if transitions < 2:
        raise InputError(f"{transitions} switching events found, at least 2 are needed")
    # Round to 1 fs, so identical slices read 0 rather than rounding noise
    return [
        ("skew_ps", round(worst * 1e12, 3)),
        ("switching_events", transitions),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest spread of the slices' switch-gate crossings after a falling clock edge.")
    parser.add_argument("file", help="transient table with time (s), the array clock and each slice's switch gates (V)")
    parser.add_argument("--time", default="time", help="name of the time column")
    parser.add_argument("--clock", default="clk", help="name of the clock column at the array")
    parser.add_argument("--signals", default="sgp_p,sgn_n",
                        help="comma-separated gate names; the columns are NAME0 to NAME15")
    args = parser.parse_args(argv)
    args.signals = [name for name in args.signals.split(",") if name]
    if not args.signals:
        parser.error("--signals names no gate")
    return run("skew", args.file, lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
