# Tests of the switching-skew measurement

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import skew  # noqa: E402
from measure_helpers import fails_main, run_main  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 2e-9
RAMP = 50e-12
SAMPLE = 1e-12
EDGES = 3


def gate(time, crossings, rising_first, swing=60e-12):
    # Ramp through mid-supply at each given time, alternating direction
    level = np.zeros_like(time) if rising_first else np.full_like(time, 1.2)
    for number, when in enumerate(crossings):
        rising = (number % 2 == 0) == rising_first
        ramp = np.clip((time - when) / swing + 0.5, 0, 1)
        level = np.where(time >= when - swing / 2, 1.2 * ramp if rising else 1.2 * (1 - ramp), level)
    return level


def table(path, delays, names=("sgp_p", "sgn_n"), drop=None, idle=None):
    """Write a clock and gate columns; delays[signal][edge][slice] is the crossing after each falling edge."""
    time = np.arange(0, round((FIRST_EDGE + EDGES * PERIOD) / SAMPLE) + 1) * SAMPLE
    edges = FIRST_EDGE + PERIOD * np.arange(EDGES)
    corners, volts = [0.0], [1.2]
    for edge in edges:
        corners += [edge - RAMP / 2, edge + RAMP / 2, edge + PERIOD / 2 - RAMP / 2, edge + PERIOD / 2 + RAMP / 2]
        volts += [1.2, 0.0, 0.0, 1.2]
    clock = np.interp(time, corners, volts)
    columns = {"time": time, "clk_array": clock}
    for signal_number, name in enumerate(names):
        for index in range(16):
            when = [edges[edge] + delays[signal_number][edge][index] for edge in range(EDGES)]
            if idle == (name, index):
                columns[f"{name}{index}"] = np.full_like(time, 0.0)
                columns[f"{name}{index}"][-1] = 1.2
                continue
            columns[f"{name}{index}"] = gate(time, when, rising_first=(signal_number == 1))
    if drop:
        del columns[drop]
    header = list(columns)
    data = np.column_stack([columns[name] for name in header])
    np.savetxt(path, data, header=" ".join(header), comments="", fmt="%.9g")
    return path


def spread_delays(base, spreads):
    # One list of slice delays per edge, slice k late by k / 15 of that edge's spread
    return [[base + spread * index / 15 for index in range(16)] for spread in spreads]


def test_known_spread(tmp_path, capsys):
    delays = [spread_delays(300e-12, [6e-12] * EDGES), spread_delays(280e-12, [6e-12] * EDGES)]
    path = table(tmp_path / "wave.txt", delays)
    status, figures, _ = run_main(skew.main, capsys, path, "--clock", "clk_array")
    assert status == 0
    assert abs(figures["skew_ps"] - 6.0) < 0.3
    assert figures["switching_events"] == 2 * EDGES


def test_worst_edge_in_both_orders(tmp_path, capsys):
    for spreads in ([3e-12, 12e-12, 3e-12], [12e-12, 3e-12, 3e-12]):
        delays = [spread_delays(300e-12, spreads), spread_delays(280e-12, [2e-12] * EDGES)]
        path = table(tmp_path / "wave.txt", delays)
        status, figures, _ = run_main(skew.main, capsys, path, "--clock", "clk_array")
        assert status == 0
        assert abs(figures["skew_ps"] - 12.0) < 0.3


def test_worst_gate_in_both_orders(tmp_path, capsys):
    for first, second in ((4e-12, 9e-12), (9e-12, 4e-12)):
        delays = [spread_delays(300e-12, [first] * EDGES), spread_delays(280e-12, [second] * EDGES)]
        path = table(tmp_path / "wave.txt", delays)
        status, figures, _ = run_main(skew.main, capsys, path, "--clock", "clk_array")
        assert status == 0
        assert abs(figures["skew_ps"] - 9.0) < 0.3


def test_late_slice_is_not_lost(tmp_path, capsys):
    # One slice 40 ps behind the others
    delays = [[[300e-12] * 16 for _ in range(EDGES)], [[280e-12] * 16 for _ in range(EDGES)]]
    delays[1][1][7] = 320e-12
    path = table(tmp_path / "wave.txt", delays)
    status, figures, _ = run_main(skew.main, capsys, path, "--clock", "clk_array")
    assert status == 0
    assert abs(figures["skew_ps"] - 40.0) < 0.3


def test_windows_run_between_falling_edges(tmp_path, capsys):
    # Crossings that straddle the rising edge at mid-period belong to one falling edge's window, so
    # only windows anchored on falling edges see all sixteen slices together
    delays = [spread_delays(4.9e-9, [0.2e-9] * EDGES), spread_delays(4.9e-9, [0.2e-9] * EDGES)]
    path = table(tmp_path / "wave.txt", delays)
    status, figures, _ = run_main(skew.main, capsys, path, "--clock", "clk_array")
    assert status == 0
    assert abs(figures["skew_ps"] - 200.0) < 0.5


def test_slice_that_never_switches_fails(tmp_path, capsys):
    delays = [spread_delays(300e-12, [6e-12] * EDGES), spread_delays(280e-12, [6e-12] * EDGES)]
    path = table(tmp_path / "wave.txt", delays, idle=("sgp_p", 5))
    err = fails_main(skew.main, capsys, path, "--clock", "clk_array")
    assert "5" in err and "do not switch" in err


def test_missing_gate_column_fails(tmp_path, capsys):
    delays = [spread_delays(300e-12, [6e-12] * EDGES), spread_delays(280e-12, [6e-12] * EDGES)]
    path = table(tmp_path / "wave.txt", delays, drop="sgn_n15")
    err = fails_main(skew.main, capsys, path, "--clock", "clk_array")
    assert "sgn_n15" in err


def test_garbled_value_fails(tmp_path, capsys):
    delays = [spread_delays(300e-12, [6e-12] * EDGES), spread_delays(280e-12, [6e-12] * EDGES)]
    path = table(tmp_path / "wave.txt", delays)
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[5] = "0.6x"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    err = fails_main(skew.main, capsys, path, "--clock", "clk_array")
    assert "0.6x" in err


def test_missing_file_fails(tmp_path, capsys):
    fails_main(skew.main, capsys, tmp_path / "absent.txt", "--clock", "clk_array")


def test_clock_that_never_falls_fails(tmp_path, capsys):
    delays = [spread_delays(300e-12, [6e-12] * EDGES), spread_delays(280e-12, [6e-12] * EDGES)]
    path = table(tmp_path / "wave.txt", delays)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("clk_array")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "1.2"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    fails_main(skew.main, capsys, path, "--clock", "clk_array")
