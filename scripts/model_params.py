# Parameters of the real-number model

import math

import numpy as np

from settling import falling_edges
from table import InputError, check_each_once, integer_codes

SLICES = 16
STATES = ("plus", "minus", "dump")
OUTPUTS = ("outp", "outn")
TRANSITIONS = [(a, b) for a in STATES for b in STATES if a != b]


def split_levels(codes, i_p, i_n):
    """Each slice's source and sink current from the steps between the 33 levels.

    Code k to k + 1 turns slice k from dump to +1, so the step in I_P is its source
    and the step in -I_N its sink. Code -k to -k - 1 turns it to -1, where the
    source feeds outn and the sink draws from outp.
    """
    codes = integer_codes(np.asarray(codes, dtype=float))
    check_each_once(codes, range(-SLICES, SLICES + 1))
    order = np.argsort(codes)
    i_p = np.asarray(i_p, dtype=float)[order]
    i_n = np.asarray(i_n, dtype=float)[order]
    if not (np.all(np.isfinite(i_p)) and np.all(np.isfinite(i_n))):
        raise InputError("a level is not finite")
    zero = SLICES

    # take the steps on either side of code 0
    upper = slice(zero, 2 * SLICES)
    result = {
        "source_plus": np.diff(i_p)[upper],
        "sink_plus": -np.diff(i_n)[upper],
        "source_minus": -np.diff(i_n)[zero - 1::-1],
        "sink_minus": np.diff(i_p)[zero - 1::-1],
    }
    for name, values in result.items():
        bad = np.flatnonzero(values <= 0)
        if bad.size:
            k = int(bad[0])
            raise InputError(f"slice {k} {name.replace('_', ' at ')} step is {values[k] * 1e6:.4g} uA, not positive")

    difference = i_p - i_n
    result["full_scale"] = (difference[-1] - difference[0]) / 2
    return result


def at_voltage(volts, values, target):
    """A straight line through (volts, values), read at target."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(np.unique(np.round(volts, 9))) < 2:
        raise InputError(f"{len(volts)} points at one voltage, two voltages are needed")
    slope, offset = np.polyfit(volts, values, 1)
    return offset + slope * target


def admittance(y_re, y_im, freq):
    """Conductance (S) and capacitance (F) from an admittance at freq."""
    if freq <= 0:
        raise InputError(f"frequency {freq:g} Hz is not positive")
    return y_re, y_im / (2 * math.pi * freq)


def first_crossing(time, signal, level, start, stop):
    """First time in (start, stop) at which signal crosses level, or None."""
    inside = np.flatnonzero((time > start) & (time < stop))
    if inside.size < 2:
        return None
    t = time[inside]
    v = signal[inside] - level
    change = np.flatnonzero(np.sign(v[:-1]) != np.sign(v[1:]))
    if change.size == 0:
        return None
    i = change[0]
    return t[i] + (0 - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


def step_charge(time, current, start, stop, least_step):
    """Charge beyond an ideal step at the current's 50% crossing, and that crossing.

    The current before the step is read at start, and after it at stop.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise InputError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    before = float(np.interp(start, time, current))
    after = float(np.interp(stop, time, current))
    if abs(after - before) < least_step:
        raise InputError(f"no current step in the window from {start * 1e9:.4g} ns "
                         f"({before:.4g} A to {after:.4g} A)")
    crossing = first_crossing(time, current, (before + after) / 2, start, stop)
    if crossing is None:
        raise InputError(f"the current never crosses its mid level after {start * 1e9:.4g} ns")
    ideal = before * (crossing - start) + after * (stop - crossing)
    return integral(time, current, start, stop) - ideal, crossing


def fit_charge(dv, charge):
    """Offset q0 and slope C_x of q = q0 + C_x dv, by least squares."""
    dv = np.asarray(dv, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if len(np.unique(np.round(dv, 9))) < 2:
        raise InputError(f"{len(dv)} charges at one voltage difference, two are needed for the fit")
    cx, q0 = np.polyfit(dv, charge, 1)
    return q0, cx


def partner(before, after, output):
    """The node whose section arrives at output in a change from before to after.

    A change between plus and minus swaps the outputs, and any other brings a
    section in from vdump or sends it there.
    """
    if {before, after} == {"plus", "minus"}:
        return "outn" if output == "outp" else "outp"
    return "vdump"


def slice_delays(time, clock, current, gates, start=None):
    """Delay of each slice from the falling clock edges to its output current step.

    The summed current's 50% crossing gives the mean delay, and each slice's switch
    gates, relative to the mean of every slice's, give its offset from that mean.
    gates holds, for each slice, the list of its gate waveforms.
    """
    edges = falling_edges(time, clock)
    if start is not None:
        edges = edges[edges > start]
    bounds = list(edges) + [time[-1]]

    delays = []
    for edge, stop in zip(bounds[:-1], bounds[1:]):
        before = float(np.interp(edge, time, current))
        after = float(np.interp(stop, time, current))
        if abs(after - before) < 0.5 * (current.max() - current.min()):
            continue
        summed = first_crossing(time, current, (before + after) / 2, edge, stop)
        if summed is None:
            raise InputError(f"the summed current never crosses its mid level after {edge * 1e9:.4g} ns")

        # take each slice's mean gate crossing
        instants = []
        for k, waveforms in enumerate(gates):
            found = []
            for wave in waveforms:
                crossing = first_crossing(time, wave, (wave.min() + wave.max()) / 2, edge, stop)
                if crossing is None:
                    raise InputError(f"slice {k}: a switch gate does not switch after {edge * 1e9:.4g} ns")
                found.append(crossing)
            instants.append(np.mean(found))
        instants = np.array(instants)
        delays.append(summed - edge + instants - instants.mean())

    if not delays:
        raise InputError("no falling clock edge moves the summed current")
    return np.mean(delays, axis=0), len(delays)


def format_params(params):
    """Text of the parameter file."""
    lines = [
        "# Nictri real-number model parameters",
        "# currents in uA, conductances in uS, capacitances in fF, charges in fC, delays in ps",
        "# q = q0 + cx (v_from - v_to): v_to is the output's voltage, v_from that of the other",
        "# output for a change between plus and minus, and of vdump for any other change",
    ]
    lines += [f"# {note}" for note in params.get("notes", [])]
    lines.append(f"trim_code {params['trim_code']:d}")
    lines.append(f"fs_ma {params['fs_ma']:.7g}")
    for k, (source, sink, delay) in enumerate(params["slices"]):
        lines.append(f"slice {k} {source:.7g} {sink:.7g} {delay:.6g}")
    for state in STATES:
        g_p, g_n, c_p, c_n = params["states"][state]
        lines.append(f"state {state} {g_p:.6g} {g_n:.6g} {c_p:.6g} {c_n:.6g}")
    for before, after in TRANSITIONS:
        for output in OUTPUTS:
            q0, cx = params["transitions"][(before, after, output)]
            lines.append(f"transition {before} {after} {output} {q0:.6g} {cx:.6g}")
    lines.append(f"dump_cap_ff {params['dump_cap_ff']:.6g}")
    lines.append(f"v_ref_v {params['v_ref_v']:.6g}")
    return "\n".join(lines) + "\n"


def parse_params(text):
    """Read a parameter file back, checking every record."""
    found = {"slices": {}, "states": {}, "transitions": {}}
    shapes = {"trim_code": 1, "fs_ma": 1, "slice": 4, "state": 5, "transition": 5, "dump_cap_ff": 1, "v_ref_v": 1}

    def number(word, number_line, whole=False):
        try:
            value = int(word) if whole else float(word)
        except ValueError:
            raise InputError(f"line {number_line}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"line {number_line}: '{word}' is not finite")
        return value

    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, fields = words[0], words[1:]
        if key not in shapes:
            raise InputError(f"line {line_number}: unknown record '{key}'")
        if len(fields) != shapes[key]:
            raise InputError(f"line {line_number}: {key} has {len(fields)} fields, not {shapes[key]}")
        if key == "slice":
            k = number(fields[0], line_number, whole=True)
            if not 0 <= k < SLICES or k in found["slices"]:
                raise InputError(f"line {line_number}: slice {k} is out of range or repeated")
            found["slices"][k] = [number(word, line_number) for word in fields[1:]]
        elif key == "state":
            if fields[0] not in STATES or fields[0] in found["states"]:
                raise InputError(f"line {line_number}: state '{fields[0]}' is unknown or repeated")
            found["states"][fields[0]] = [number(word, line_number) for word in fields[1:]]
        elif key == "transition":
            kind = tuple(fields[:3])
            if kind[:2] not in TRANSITIONS or kind[2] not in OUTPUTS or kind in found["transitions"]:
                raise InputError(f"line {line_number}: transition {' '.join(kind)} is unknown or repeated")
            found["transitions"][kind] = [number(word, line_number) for word in fields[3:]]
        else:
            if key in found:
                raise InputError(f"line {line_number}: {key} is repeated")
            found[key] = number(fields[0], line_number, whole=key == "trim_code")

    # check that every record is there
    missing = [key for key in ("trim_code", "fs_ma", "dump_cap_ff", "v_ref_v") if key not in found]
    if len(found["slices"]) != SLICES:
        missing.append(f"{SLICES - len(found['slices'])} slice records")
    if len(found["states"]) != len(STATES):
        missing.append(f"{len(STATES) - len(found['states'])} state records")
    if len(found["transitions"]) != 2 * len(TRANSITIONS):
        missing.append(f"{2 * len(TRANSITIONS) - len(found['transitions'])} transition records")
    if missing:
        raise InputError("missing " + ", ".join(missing))
    return found
