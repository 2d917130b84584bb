# Trimmed bench runner

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_trimmed  # noqa: E402


def test_levels_clamp_both_signs():
    print("checking the clamp of 6-bit codes")
    assert [run_trimmed.level_of(code & 0x3F) for code in (-32, -17, -16, -1, 0, 5, 16, 17, 31)] == \
        [-16, -16, -16, -1, 0, 5, 16, 16, 16]


def test_stimulus_bits_and_sample_times():
    print("checking the code stimulus")
    text, samples = run_trimmed.stimulus([-1, 2], 1.2)
    # code -1 sets every bit in period 4, code 2 only bit 1 in period 5
    bit0 = next(line for line in text.splitlines() if line.startswith("Vcode0 "))
    bit1 = next(line for line in text.splitlines() if line.startswith("Vcode1 "))
    assert "4.31e-08 1.2" in bit0 and "5.31e-08 0" in bit0
    assert "4.31e-08 1.2" in bit1 and "5.31e-08 1.2" in bit1
    # each level is read 0.2 ns before the falling edge two periods after its code
    assert samples == pytest.approx([64.8e-9, 74.8e-9])
    assert ".param tstop=8.5e-08" in text


def test_sample_levels_reads_the_end_of_each_period(tmp_path):
    print("sampling a staircase with a known answer")
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 70e-9, -1e-3, 2e-3)
    wave = tmp_path / "wave.txt"
    wave.write_text("time idiff\n" + "\n".join(f"{t:.6e} {i:.6e}" for t, i in zip(time, current)) + "\n")
    levels = run_trimmed.sample_levels(wave, [-3 & 0x3F, 31], [64.8e-9, 74.8e-9], tmp_path)
    rows = levels.read_text().split("\n")
    assert rows[0] == "code idiff"
    assert rows[1].split() == ["-3", "-0.001"]
    assert rows[2].split() == ["16", "0.002"]


def test_sample_levels_fails_outside_the_run(tmp_path):
    print("sampling past the end must fail")
    wave = tmp_path / "wave.txt"
    wave.write_text("time idiff\n0 0\n1e-8 0\n")
    with pytest.raises(run_trimmed.BenchError):
        run_trimmed.sample_levels(wave, [1], [2e-8], tmp_path)


def test_sample_levels_fails_on_a_garbled_file(tmp_path):
    print("a garbled wave file must fail")
    wave = tmp_path / "wave.txt"
    wave.write_text("time idiff\n0 zero\n")
    with pytest.raises(run_trimmed.BenchError):
        run_trimmed.sample_levels(wave, [1], [0.0], tmp_path)


def test_step_limit_sets_the_deck_parameter():
    print("checking the time step parameter")
    assert run_trimmed.step_limit(20e-12) == ".param tmax=2e-11"
    assert run_trimmed.step_limit(0.2e-9) == ".param tmax=2e-10"
    assert "tmax" in run_trimmed.deck_body(ROOT / "benches/transient.sp")


@pytest.mark.parametrize("seconds", [0.0, -20e-12, 2e-9, float("nan")])
def test_step_limit_refuses_a_wrong_step(seconds):
    print(f"a time step of {seconds} s must fail")
    with pytest.raises(run_trimmed.BenchError):
        run_trimmed.step_limit(seconds)


def test_missing_trim_code_fails():
    print("a trim log without its code must fail")
    with pytest.raises(run_trimmed.BenchError):
        run_trimmed.figure("ifs_ma = 2.4\n", "trim_code")
    assert run_trimmed.figure("trim_code = 7\ntrim_code = 9\n", "trim_code") == 9


def test_runner_outside_signoff_fails():
    print("the runner needs signoff's environment")
    done = subprocess.run([sys.executable, str(ROOT / "benches/run_trimmed.py"), "benches/transient.sp"],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_deck_body_reads_nested_root_includes():
    # the transient fixture includes the macro fixture from $ROOT, which must be read in too
    body = run_trimmed.deck_body(ROOT / "benches/transient.sp")
    assert "$ROOT" not in body
    assert ".include" not in body.replace(".include stimulus.inc", "")
    assert "Xdut vdda vddd 0 clk iref" in body
    assert "Vclk clk_drive 0 pulse" in body
    assert body.count("Btrim0 ") == 1


def test_deck_body_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/benches/include/no_such_fixture.inc\n.end\n")
    with pytest.raises(run_trimmed.BenchError, match="no_such_fixture.inc"):
        run_trimmed.deck_body(deck)
