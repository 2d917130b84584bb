# Tests of the slice array model and its benches

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_params_ideal.txt"
TYPICAL = CASES / "model_params_typical.txt"
PATCH = ROOT / "tests" / "faults" / "decoder_magnitude_6bit.patch"
SOURCES = [ROOT / "rtl" / "nictri_decoder.sv", ROOT / "model" / "nictri_model.sv", ROOT / "model" / "tone_tb.sv"]
PERIOD_NS = 10.0


def say(message):
    print(f"[model] {message}", flush=True)


def run(command, cwd=ROOT, timeout=120):
    say("run " + " ".join(str(part) for part in command))
    try:
        return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"time-out after {timeout} s: {command}")


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        pytest.fail(f"expected one '{name} = ' line, found {len(values)}")
    return float(values[0])


@pytest.fixture(scope="module")
def tone_bench(tmp_path_factory):
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool {tool}")
    bench = tmp_path_factory.mktemp("tone") / "tone_tb.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "tone_tb", "-o", bench] + SOURCES)
    if result.returncode != 0:
        pytest.fail(f"tone_tb did not compile:\n{result.stderr}")
    return bench


def play(bench, folder, params, codes):
    """Run the tone bench on a short code list and return its output, exit status and record."""
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    result = run(["vvp", "-n", bench, f"+params={params}", f"+codes={folder / 'codes.txt'}",
                  f"+record={folder / 'record.txt'}"], cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        return result.returncode, text, None
    rows = [line.split() for line in (folder / "record.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    assert rows[0] == ["ideal_ma", "error_ma"]
    return 0, text, np.array(rows[1:], dtype=float)


def edited(folder, replacements, name="params.txt", source=IDEAL):
    text = source.read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / name
    path.write_text(text)
    return path


def test_ideal_full_scale(tone_bench, tmp_path):
    status, text, record = play(tone_bench, tmp_path, IDEAL, [0, 5, -5, 16, -16])
    assert status == 0, text
    assert abs(figure(text, "fs_model_ma") - 2.4) < 1e-6
    assert figure(text, "fs_error_pct") == 0
    assert np.allclose(record[:, 0], [0, 0.75, -0.75, 2.4, -2.4])


def test_one_slice_moves_full_scale(tone_bench, tmp_path):
    # 1.5 uA more source current in slice 3 raises (I(+16) - I(-16)) / 2 by 1.5 uA
    params = edited(tmp_path, [("slice 3  75.0  75.0", "slice 3  76.5  75.0")])
    status, text, _ = play(tone_bench, tmp_path, params, [0, 1])
    assert status == 0, text
    assert abs(figure(text, "fs_model_ma") - 2.4015) < 1e-6
    assert abs(figure(text, "fs_error_pct") - 1.5 / 24) < 1e-3


def test_transition_charge_reaches_the_output(tone_bench, tmp_path):
    # 15 fC into outp at each dump to +1 adds 15 fC / 10 ns = 1.5 uA to that period
    codes = [0, 1, 0, 1, 0, 1, 0]
    status, text, plain = play(tone_bench, tmp_path, IDEAL, codes)
    assert status == 0, text
    params = edited(tmp_path, [("transition dump   plus   outp    0.0", "transition dump   plus   outp    15.0")])
    status, text, charged = play(tone_bench, tmp_path, params, codes)
    assert status == 0, text
    moved = charged[:, 1] - plain[:, 1]
    expected = np.where(np.array(codes) == 1, 15e-15 / (PERIOD_NS * 1e-9) * 1e3, 0.0)
    assert np.allclose(moved, expected, atol=1e-7)

    # The same charge on outn counts against I_P - I_N
    params = edited(tmp_path, [("transition dump   plus   outn    0.0", "transition dump   plus   outn    15.0")])
    status, text, charged = play(tone_bench, tmp_path, params, codes)
    assert status == 0, text
    assert np.allclose(charged[:, 1] - plain[:, 1], -expected, atol=1e-7)


def test_typical_file_runs(tone_bench, tmp_path):
    status, text, record = play(tone_bench, tmp_path, TYPICAL, [3, -7, 12, -16, 16])
    assert status == 0, text
    assert 2.39 < figure(text, "fs_model_ma") < 2.41
    # Settling into the load after full-scale steps costs a fraction of an LSB
    assert np.all(np.abs(record[:, 1]) < 0.05)


@pytest.mark.parametrize("change, message", [
    ([("slice 7  75.0  75.0  500.0\n", "")], "slice 7 missing"),
    ([("state dump   0.0  0.0  70.0  70.0\n", "")], "state dump missing"),
    ([("transition minus  dump   outn    0.0    0.0\n", "")], "transition minus dump outn missing"),
    ([("v_ref_v 0.6\n", "")], "v_ref_v missing"),
    ([("state plus   0.0  0.0  70.0  70.0\n", "state plus   0.0  0.0  70.0  70.0\nstate plus   0.0  0.0  70.0  70.0\n")],
     "state plus given twice"),
    ([("slice 2  75.0  75.0", "slice 2  75.0u 75.0")], "is not a number"),
    ([("slice 2  75.0  75.0  500.0", "slice 2  75.0  75.0")], "slice takes"),
    ([("trim_code 8", "trim_code 8.5")], "is not an integer"),
    ([("dump_cap_ff 0.0", "dump_cap 0.0")], "unknown record"),
    ([("transition plus   minus  outp", "transition plus   plus   outp")], "must change state"),
    ([("state plus   0.0  0.0  70.0", "state plus   0.0  0.0  0.0")], "must be positive"),
])
def test_bad_parameter_file_stops(tone_bench, tmp_path, change, message):
    params = edited(tmp_path, change)
    status, text, _ = play(tone_bench, tmp_path, params, [0, 1])
    assert status != 0
    assert message in text, text[-2000:]
    assert "fs_model_ma" not in text


def test_missing_inputs_stop(tone_bench, tmp_path):
    status, text, _ = play(tone_bench, tmp_path, tmp_path / "none.txt", [0, 1])
    assert status != 0 and "cannot open parameter file" in text

    (tmp_path / "codes.txt").write_text("1\n2\nthree\n")
    result = run(["vvp", "-n", tone_bench, f"+params={IDEAL}", f"+codes={tmp_path / 'codes.txt'}",
                  f"+record={tmp_path / 'record.txt'}"], cwd=tmp_path)
    assert result.returncode != 0 and "line 3" in result.stdout + result.stderr


def test_logic_bench(tmp_path):
    result = run([sys.executable, ROOT / "benches" / "logic.py", "--build", tmp_path])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_logic_bench_catches_magnitude_fault(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = run(["patch", "-p1", "-i", PATCH], cwd=tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    bench = tmp_path / "logic_tb.vvp"
    compiled = run(["iverilog", "-g2012", "-s", "logic_tb", "-o", bench, tmp_path / "rtl" / "nictri_decoder.sv",
                    ROOT / "model" / "nictri_model.sv", ROOT / "tests" / "logic_tb.sv"], cwd=tmp_path)
    assert compiled.returncode == 0, compiled.stderr
    result = run(["vvp", "-n", bench, f"+params={IDEAL}"], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = figure(result.stdout, "failures")
    say(f"failures = {failures:.0f} with decoder_magnitude_6bit.patch")
    assert failures > 0
    assert "code -32" in result.stdout
