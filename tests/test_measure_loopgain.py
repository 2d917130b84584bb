# Tests of the phase margin measurement

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopgain  # noqa: E402
from measure_helpers import fails_main, run_main  # noqa: E402

FREQ = np.logspace(3, 10, 281)


DC_GAIN = 300.0


def two_pole(unity_hz, pole_hz, freq=FREQ, sign=1.0):
    """T = sign * A / (1 + s / p1) / (1 + s / p2), with p1 = unity / A."""
    s = 2j * math.pi * np.asarray(freq)
    dominant = 2 * math.pi * unity_hz / DC_GAIN
    return sign * DC_GAIN / (1 + s / dominant) / (1 + s / (2 * math.pi * pole_hz))


def expected(unity_hz, pole_hz):
    """Crossing and margin of two_pole, by bisection on the formula."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(unity_hz, pole_hz, [middle])[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(two_pole(unity_hz, pole_hz, [low])[0]))


def write(path, loops):
    lines = ["# loop gain test table", "freq " + " ".join(f"{name}_re {name}_im" for name in loops)]
    for index, freq in enumerate(FREQ):
        fields = [f"{freq:.9e}"]
        for gain in loops.values():
            fields += [f"{gain[index].real:.12e}", f"{gain[index].imag:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *args):
    return run_main(loopgain.main, capsys, *args)


def fails(capsys, *args):
    return fails_main(loopgain.main, capsys, *args)


# Known answers

@pytest.mark.parametrize("unity, pole", [(10e6, 100e6), (10e6, 10e6), (30e6, 15e6)])
def test_one_loop(tmp_path, capsys, unity, pole):
    status, figures, _ = run(capsys, write(tmp_path / "loop.txt", {"p": two_pole(unity, pole)}))
    crossing, margin = expected(unity, pole)
    assert status == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_p_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


def test_unity_frequency_off_by_two_moves_the_margin(tmp_path, capsys):
    status, figures, _ = run(capsys, write(tmp_path / "loop.txt", {"p": two_pole(20e6, 10e6)}))
    assert status == 0
    assert figures["phase_margin_deg"] != pytest.approx(expected(10e6, 10e6)[1], abs=3)


@pytest.mark.parametrize("order", [("good", "poor"), ("poor", "good")])
def test_worst_loop_in_either_order(tmp_path, capsys, order):
    gains = {"good": two_pole(5e6, 100e6), "poor": two_pole(20e6, 15e6)}
    status, figures, _ = run(capsys, write(tmp_path / "loop.txt", {name: gains[name] for name in order}))
    assert status == 0
    assert figures["phase_margin_deg"] == pytest.approx(expected(20e6, 15e6)[1], abs=0.3)
    assert figures["pm_good_deg"] == pytest.approx(expected(5e6, 100e6)[1], abs=0.3)


# Rejected loops

def test_positive_feedback(tmp_path, capsys):
    err = fails(capsys, write(tmp_path / "loop.txt", {"p": two_pole(10e6, 50e6, sign=-1.0)}))
    assert "not negative feedback" in err


def test_gain_below_unity(tmp_path, capsys):
    gain = two_pole(10e6, 50e6) * 1e-3
    err = fails(capsys, write(tmp_path / "loop.txt", {"p": gain}))
    assert "no unity crossing" in err


def test_no_crossing_in_range(tmp_path, capsys):
    err = fails(capsys, write(tmp_path / "loop.txt", {"p": two_pole(1e14, 1e15)}))
    assert "stays above unity" in err


# Rejected tables

def test_missing_file(tmp_path, capsys):
    fails(capsys, tmp_path / "absent.txt")


def test_unpaired_column(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    path.write_text("freq p_re\n1e3 10\n1e4 1\n")
    assert "no 'p_im'" in fails(capsys, path)


def test_garbled_number(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", {"p": two_pole(10e6, 50e6)})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in fails(capsys, path)


def test_falling_frequency(tmp_path, capsys):
    path = write(tmp_path / "loop.txt", {"p": two_pole(10e6, 50e6)})
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")
    assert "does not increase" in fails(capsys, path)
