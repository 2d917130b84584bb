#!/usr/bin/env python3
# Dithered tone stimulus

import argparse
import sys

import numpy as np

SAMPLES = 2000
CYCLES = 901
AMPLITUDE = 15.5
FULL_SCALE = 16


def tone_codes(seed, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """Codes of a coherent sine with one level of uniform dither, rounded and clamped."""
    n = np.arange(samples)
    dither = np.random.default_rng(seed).uniform(-0.5, 0.5, samples)
    level = amplitude * np.sin(2 * np.pi * cycles * n / samples) + dither
    return np.clip(np.rint(level), -FULL_SCALE, FULL_SCALE).astype(int)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the 45.05 MHz tone at 100 MS/s as signed codes, one a line.")
    parser.add_argument("output", help="file to write")
    parser.add_argument("--seed", type=int, default=1, help="seed of the dither")
    args = parser.parse_args(argv)

    codes = tone_codes(args.seed)
    try:
        with open(args.output, "w", encoding="utf-8") as handle:
            handle.write("".join(f"{code}\n" for code in codes))
    except OSError as error:
        print(f"tone_codes: {args.output}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    print(f"tone_codes: wrote {len(codes)} codes, {codes.min()} to {codes.max()}, seed {args.seed}, to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
