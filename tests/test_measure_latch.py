# Tests of the latch-closing measurement

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import latch  # noqa: E402
from measure_helpers import fails_main, run_main  # noqa: E402

PERIOD = 10e-9
FIRST_RISE = 2e-9
RAMP = 50e-12
SAMPLE = 1e-12
EDGES = 2


def pulse(time, rises, falls, high_first=False):
    # Ramp between 0 and 1.2 V through each listed crossing time
    corners, volts = [0.0], [1.2 if high_first else 0.0]
    events = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    for when, kind in events:
        start, end = (0.0, 1.2) if kind == "rise" else (1.2, 0.0)
        corners += [when - RAMP / 2, when + RAMP / 2]
        volts += [start, end]
    return np.interp(time, corners, volts)


def table(path, close_b, close_d, drop=None, clkd_falls=False):
    """Write the clock pin and every slice's clkb and clkd; close_b[k] and close_d[k] follow each rising edge."""
    time = np.arange(0, round((FIRST_RISE + EDGES * PERIOD) / SAMPLE) + 1) * SAMPLE
    rises = FIRST_RISE + PERIOD * np.arange(EDGES)
    falls = rises + PERIOD / 2
    columns = {"time": time, "clk_pin": pulse(time, rises, falls)}
    for index in range(16):
        columns[f"clkb{index}"] = pulse(time, falls + 100e-12, rises + close_b[index], high_first=True)
        if clkd_falls:
            columns[f"clkd{index}"] = pulse(time, falls + 100e-12, rises + close_d[index], high_first=True)
        else:
            columns[f"clkd{index}"] = pulse(time, rises + close_d[index], falls + 100e-12)
    if drop:
        del columns[drop]
    header = list(columns)
    data = np.column_stack([columns[name] for name in header])
    np.savetxt(path, data, header=" ".join(header), comments="", fmt="%.9g")
    return path


def test_known_closing(tmp_path, capsys):
    print("one slice's clkd rises 300 ps after the pin, every other gate by 200 ps")
    close_b = [150e-12] * 16
    close_d = [200e-12] * 16
    close_d[5] = 300e-12
    status, figures, _ = run_main(latch.main, capsys, table(tmp_path / "latch.txt", close_b, close_d))
    assert status == 0
    assert abs(figures["latch_close_ps"] - 300) < 0.5
    assert figures["latest_slice"] == 5
    assert figures["rising_edges"] == EDGES


def test_later_of_the_two_gates(tmp_path, capsys):
    print("a slice whose clkb falls last is closed by clkb, not by clkd")
    close_b = [150e-12] * 16
    close_d = [200e-12] * 16
    close_b[9] = 420e-12
    status, figures, _ = run_main(latch.main, capsys, table(tmp_path / "latch.txt", close_b, close_d))
    assert status == 0
    assert abs(figures["latch_close_ps"] - 420) < 0.5
    assert figures["latest_slice"] == 9


def test_latest_slice_in_both_orders(tmp_path, capsys):
    print("the latest slice is found wherever it sits")
    for late, early in ((3, 12), (12, 3)):
        close_b = [100e-12] * 16
        close_d = [180e-12] * 16
        close_d[late] = 260e-12
        close_d[early] = 130e-12
        path = table(tmp_path / f"latch_{late}.txt", close_b, close_d)
        status, figures, _ = run_main(latch.main, capsys, path)
        assert status == 0
        assert abs(figures["latch_close_ps"] - 260) < 0.5
        assert figures["latest_slice"] == late


def test_swapped_clkd_edge_fails(tmp_path, capsys):
    print("a clkd that falls after the rising edge does not close the latch")
    path = table(tmp_path / "latch.txt", [150e-12] * 16, [200e-12] * 16, clkd_falls=True)
    fails_main(latch.main, capsys, path)


def test_missing_column_fails(tmp_path, capsys):
    print("a table without one slice's clkd fails")
    path = table(tmp_path / "latch.txt", [150e-12] * 16, [200e-12] * 16, drop="clkd7")
    fails_main(latch.main, capsys, path)


def test_garbled_table_fails(tmp_path, capsys):
    print("a table with a word in place of a number fails")
    path = table(tmp_path / "latch.txt", [150e-12] * 16, [200e-12] * 16)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[1], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    fails_main(latch.main, capsys, path)


def test_missing_file_fails(tmp_path, capsys):
    print("a missing table fails")
    fails_main(latch.main, capsys, tmp_path / "none.txt")


def test_clock_that_never_rises_fails(tmp_path, capsys):
    print("a clock held low gives no edge to time from")
    path = table(tmp_path / "latch.txt", [150e-12] * 16, [200e-12] * 16)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("clk_pin")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    fails_main(latch.main, capsys, path)
