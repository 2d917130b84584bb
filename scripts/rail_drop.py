#!/usr/bin/env python3
# Supply drop between slice taps of drawn straps

import argparse
import math
import sys

import numpy as np

from table import InputError, read_lines, run


def parse_number(field, number, what):
    try:
        value = float(field)
    except ValueError:
        raise InputError(f"line {number}: {what} '{field}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"line {number}: {what} '{field}' must be positive")
    return value


def read_rails(path):
    """The rails of a strap table: for each, its feeds, wires (a, b, ohms) and taps (label, node, amps)."""
    lines = read_lines(path)

    rails = {}
    current = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        counts = {"rail": 2, "feed": 2, "wire": 6, "tap": 4}
        if kind not in counts:
            raise InputError(f"line {number}: unknown entry '{kind}'")
        if len(fields) != counts[kind]:
            raise InputError(f"line {number}: '{kind}' takes {counts[kind] - 1} fields, not {len(fields) - 1}")
        if kind == "rail":
            if fields[1] in rails:
                raise InputError(f"line {number}: rail '{fields[1]}' appears twice")
            current = rails[fields[1]] = {"feeds": [], "wires": [], "taps": []}
            continue
        if current is None:
            raise InputError(f"line {number}: '{kind}' before any rail")
        if kind == "feed":
            current["feeds"].append(fields[1])
        elif kind == "wire":
            length = parse_number(fields[3], number, "length")
            width = parse_number(fields[4], number, "width")
            sheet = parse_number(fields[5], number, "sheet resistance")
            current["wires"].append((fields[1], fields[2], sheet * length / width))
        else:
            current["taps"].append((fields[1], fields[2], parse_number(fields[3], number, "current")))

    if not rails:
        raise InputError("no rail")
    return rails


def tap_drops(name, rail):
    """The drop from the feeds to each tap, solving the strap network by nodal analysis."""
    if not rail["feeds"]:
        raise InputError(f"rail {name} has no feed")
    if len(rail["taps"]) < 2:
        raise InputError(f"rail {name} has {len(rail['taps'])} taps, at least 2 are needed")
    nodes = sorted({node for a, b, _ in rail["wires"] for node in (a, b)} | {node for _, node, _ in rail["taps"]}
                   | set(rail["feeds"]))
    free = [node for node in nodes if node not in rail["feeds"]]
    index = {node: position for position, node in enumerate(free)}

    # Stamp conductances and tap currents, the feeds held at zero drop
    conductance = np.zeros((len(free), len(free)))
    drawn = np.zeros(len(free))
    for a, b, ohms in rail["wires"]:
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohms
    for _, node, amps in rail["taps"]:
        if node in index:
            drawn[index[node]] += amps

    # Refuse a node with no path to a feed
    reached = set(rail["feeds"])
    grown = True
    while grown:
        grown = False
        for a, b, _ in rail["wires"]:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    for node in nodes:
        if node not in reached:
            raise InputError(f"rail {name}: node {node} has no path to a feed")

    drop = np.linalg.solve(conductance, drawn) if free else np.zeros(0)
    return {label: (float(drop[index[node]]) if node in index else 0.0) for label, node, _ in rail["taps"]}


def measure(args):
    rails = read_rails(args.file)
    figures = []
    worst = None
    for name, rail in rails.items():
        drops = tap_drops(name, rail)
        spread = max(drops.values()) - min(drops.values())
        print(f"rail_drop: {name}, {len(drops)} taps, largest drop {max(drops.values()) * 1e3:.4g} mV", flush=True)
        figures.append((f"rail_drop_{name}_mv", spread * 1e3))
        if worst is None or spread > worst:
            worst = spread
    return figures + [("rail_drop_mv", worst * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst supply drop between any two source taps.")
    parser.add_argument("file", help="strap table: rail NAME, feed NODE, wire A B LENGTH_UM WIDTH_UM OHM_PER_SQUARE, "
                                     "tap LABEL NODE AMPS")
    args = parser.parse_args(argv)
    return run("rail_drop", args.file, lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
