# Tests of the SFDR measurement and the tone stimulus

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sfdr  # noqa: E402
import tone_codes  # noqa: E402
from measure_helpers import fails_main, run_main  # noqa: E402

SAMPLES = 2000
TONE_BIN = 901
TONE_MA = 2.325


def sine(bin_number, amplitude, phase=0.3):
    n = np.arange(SAMPLES)
    return amplitude * np.sin(2 * np.pi * bin_number * n / SAMPLES + phase)


def record(path, error, ideal=None):
    """Write a tone record with the ideal tone and the given error."""
    if ideal is None:
        ideal = sine(TONE_BIN, TONE_MA, phase=0.0)
    lines = ["# test record", "ideal_ma error_ma"]
    lines += [f"{level:.12e} {value:.12e}" for level, value in zip(ideal, error)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_spur(tmp_path, capsys):
    error = sine(703, TONE_MA * 1e-3) + sine(198, TONE_MA * 1e-4)
    status, figures, _ = run_main(sfdr.main, capsys, record(tmp_path / "tone.txt", error))
    assert status == 0
    assert abs(figures["sfdr_db"] - 60.0) < 0.1
    assert figures["spur_bin"] == 703
    assert abs(figures["spur_mhz"] - 35.15) < 1e-6


def test_error_at_the_tone_is_left_out(tmp_path, capsys):
    # A large error in the tone's bin is a gain error, not a spur
    error = sine(TONE_BIN, TONE_MA * 0.1) + sine(405, TONE_MA * 1e-3) + 0.5
    status, figures, _ = run_main(sfdr.main, capsys, record(tmp_path / "tone.txt", error))
    assert status == 0
    assert figures["spur_bin"] == 405
    assert abs(figures["sfdr_db"] - 60.0) < 0.1


def test_spur_next_to_the_tone(tmp_path, capsys):
    for neighbour in (TONE_BIN - 1, TONE_BIN + 1):
        error = sine(neighbour, TONE_MA * 10 ** (-70 / 20))
        status, figures, _ = run_main(sfdr.main, capsys, record(tmp_path / "tone.txt", error))
        assert status == 0
        assert figures["spur_bin"] == neighbour
        assert abs(figures["sfdr_db"] - 70.0) < 0.1


def test_spur_at_half_the_rate(tmp_path, capsys):
    error = TONE_MA * 1e-3 * (-1.0) ** np.arange(SAMPLES)
    status, figures, _ = run_main(sfdr.main, capsys, record(tmp_path / "tone.txt", error))
    assert status == 0
    assert figures["spur_bin"] == SAMPLES // 2
    assert abs(figures["sfdr_db"] - 60.0) < 0.1


def test_larger_spur_wins_in_both_orders(tmp_path, capsys):
    for large, small in ((198, 703), (703, 198)):
        error = sine(large, TONE_MA * 10 ** (-62 / 20)) + sine(small, TONE_MA * 10 ** (-65 / 20))
        status, figures, _ = run_main(sfdr.main, capsys, record(tmp_path / "tone.txt", error))
        assert status == 0
        assert figures["spur_bin"] == large
        assert abs(figures["sfdr_db"] - 62.0) < 0.1


def test_wrong_length_fails(tmp_path, capsys):
    error = sine(703, 1e-3)
    for length in (SAMPLES - 1, SAMPLES + 1):
        path = record(tmp_path / "tone.txt", error[:length], sine(TONE_BIN, TONE_MA, 0.0)[:length])
        if length > SAMPLES:
            path.write_text(path.read_text() + "0.0 0.0\n")
        err = fails_main(sfdr.main, capsys, path)
        assert "2000 expected" in err


def test_gap_fails(tmp_path, capsys):
    path = record(tmp_path / "tone.txt", sine(703, 1e-3))
    lines = path.read_text().splitlines()

    # Blank line in place of a period
    blank = list(lines)
    blank[500] = ""
    (tmp_path / "blank.txt").write_text("\n".join(blank) + "\n")
    assert "blank" in fails_main(sfdr.main, capsys, tmp_path / "blank.txt")

    # Non-numeric period
    garbled = list(lines)
    garbled[700] = "0.1 nan-ish"
    (tmp_path / "garbled.txt").write_text("\n".join(garbled) + "\n")
    assert "not a number" in fails_main(sfdr.main, capsys, tmp_path / "garbled.txt")

    # One field missing
    short = list(lines)
    short[900] = "0.1"
    (tmp_path / "short.txt").write_text("\n".join(short) + "\n")
    fails_main(sfdr.main, capsys, tmp_path / "short.txt")


def test_missing_file_and_misplaced_tone_fail(tmp_path, capsys):
    fails_main(sfdr.main, capsys, tmp_path / "none.txt")

    path = record(tmp_path / "tone.txt", sine(703, 1e-3), sine(450, TONE_MA))
    assert "bin 450" in fails_main(sfdr.main, capsys, path)


def test_stimulus_codes(tmp_path, capsys):
    codes = tone_codes.tone_codes(seed=1)
    assert len(codes) == SAMPLES
    assert codes.dtype.kind == "i"
    assert codes.min() >= -16 and codes.max() <= 16
    assert codes.min() == -16 and codes.max() == 16
    assert np.array_equal(codes, tone_codes.tone_codes(seed=1))
    assert not np.array_equal(codes, tone_codes.tone_codes(seed=2))

    # The tone stands at 15.5 levels in its own bin
    amplitude = np.abs(np.fft.rfft(codes)) * 2 / SAMPLES
    assert int(np.argmax(amplitude[1:])) + 1 == TONE_BIN
    assert abs(amplitude[TONE_BIN] - 15.5) < 0.1

    # The written file holds the same codes, one a line
    status = tone_codes.main([str(tmp_path / "codes.txt"), "--seed", "1"])
    capsys.readouterr()
    assert status == 0
    written = [int(line) for line in (tmp_path / "codes.txt").read_text().splitlines()]
    assert written == list(codes)
