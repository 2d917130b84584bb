#!/usr/bin/env python3
# Closing of the slice latches after the rising clock edge

import argparse
import sys

import numpy as np

from table import InputError, check_increasing, read_table, run

SLICES = 16


def crossings(time, signal, rising):
    """Times at which a signal crosses its own mid level in one direction."""
    low, high = signal.min(), signal.max()
    if high <= low:
        return np.array([])
    middle = (low + high) / 2
    above = signal > middle
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, stop, label):
    found = times[(times > start) & (times < stop)]
    if found.size == 0:
        raise InputError(f"{label} does not switch between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return found[0]


def measure(args):
    names = [f"{signal}{index}" for index in range(SLICES) for signal in ("clkb", "clkd")]
    table = read_table(args.file, [args.time, args.clock] + names)
    time, clock = table[args.time], table[args.clock]
    check_increasing(time, args.time)

    rising = crossings(time, clock, rising=True)
    falling = crossings(time, clock, rising=False)
    print(f"latch: {len(time)} samples, {len(rising)} rising clock edges", flush=True)
    if len(rising) < 1:
        raise InputError("no rising clock edge")

    # Time each slice from a rising edge to the next falling edge
    # The transmission gate is open until its NMOS gate (clkb) has fallen and its PMOS gate
    # (clkd) has risen, so the later of the two closes the latch.
    worst = None
    for edge in rising:
        later = falling[falling > edge]
        stop = later[0] if later.size else time[-1]
        for index in range(SLICES):
            clkb = first_after(crossings(time, table[f"clkb{index}"], rising=False), edge, stop,
                               f"clkb{index}")
            clkd = first_after(crossings(time, table[f"clkd{index}"], rising=True), edge, stop,
                               f"clkd{index}")
            close = max(clkb, clkd) - edge
            if worst is None or close > worst[0]:
                worst = (close, index)

    # Round to 1 fs, as the skew measurement does
    return [
        ("latch_close_ps", round(worst[0] * 1e12, 3)),
        ("latest_slice", worst[1]),
        ("rising_edges", len(rising)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latest closing of the slice latches after a rising clock edge.")
    parser.add_argument("file", help="transient table with time (s), the clock pin and each slice's clkb and clkd (V)")
    parser.add_argument("--time", default="time", help="name of the time column")
    parser.add_argument("--clock", default="clk_pin", help="name of the clock column at the macro's pin")
    args = parser.parse_args(argv)
    return run("latch", args.file, lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
