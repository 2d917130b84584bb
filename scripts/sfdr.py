#!/usr/bin/env python3
# Spurious-free dynamic range of the tone record

import argparse
import sys

import numpy as np

from table import InputError, read_lines, read_table, run


def check_no_gap(path):
    # Refuse blank lines among the data, which read_table would pass over
    lines = read_lines(path)
    rows = [number for number, line in enumerate(lines, start=1)
            if line.strip() and not line.strip().startswith("#")]
    if rows:
        for number in range(rows[0], rows[-1] + 1):
            if not lines[number - 1].strip():
                raise InputError(f"line {number} is blank")


def amplitudes(values):
    """Peak amplitude of each bin from DC to half the sample rate."""
    spectrum = np.abs(np.fft.rfft(values)) / len(values)
    spectrum[1:] *= 2
    if len(values) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def measure(args):
    check_no_gap(args.file)
    table = read_table(args.file, ["ideal_ma", "error_ma"])
    ideal, error = table["ideal_ma"], table["error_ma"]
    if len(error) != args.samples:
        raise InputError(f"{len(error)} periods, {args.samples} expected")
    print(f"sfdr: {len(error)} periods, tone in bin {args.cycles}", flush=True)

    # Find the tone in the ideal levels
    tone = amplitudes(ideal)
    peak = int(np.argmax(tone[1:])) + 1
    if peak != args.cycles:
        raise InputError(f"the ideal levels peak in bin {peak}, not in bin {args.cycles}")

    # Take the largest error bin, DC and the tone's bin left out
    spurs = amplitudes(error)
    spurs[0] = 0.0
    spurs[args.cycles] = 0.0
    worst = int(np.argmax(spurs))
    if spurs[worst] <= 0.0:
        raise InputError("the error is zero in every bin")
    return [
        ("tone_ma", tone[args.cycles]),
        ("spur_ma", spurs[worst]),
        ("spur_bin", worst),
        ("spur_mhz", worst * args.rate / args.samples / 1e6),
        ("sfdr_db", 20 * np.log10(tone[args.cycles] / spurs[worst])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent tone from its per-period error record.")
    parser.add_argument("file", help="table with ideal_ma and error_ma, one clock period a row")
    parser.add_argument("--samples", type=int, default=2000, help="periods in the record")
    parser.add_argument("--cycles", type=int, default=901, help="tone cycles in the record, its bin")
    parser.add_argument("--rate", type=float, default=100e6, help="sample rate in Hz")
    args = parser.parse_args(argv)
    if not 0 < args.cycles < args.samples / 2:
        parser.error("--cycles must lie between DC and half of --samples")
    return run("sfdr", args.file, lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
