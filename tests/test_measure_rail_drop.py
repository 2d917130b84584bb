# Supply drop between slice taps

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/rail_drop.py"

# 100 um of 1 um strap at 0.1 ohm a square is 10 ohm
LINE = """rail vdda
feed end
wire end mid 50 1 0.1
wire mid far 50 1 0.1
tap 0 mid 1e-3
tap 1 far 1e-3
"""


def figures(tmp_path, text):
    path = tmp_path / "straps.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}


def fails(tmp_path, text):
    path = tmp_path / "straps.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    return done.stderr


def test_line_fed_from_one_end(tmp_path):
    print("two taps of 1 mA on a 10 ohm strap fed from one end")
    # the middle tap sees 2 mA through 5 ohm, the far tap 1 mA through 5 ohm more
    found = figures(tmp_path, LINE)
    assert found["rail_drop_vdda_mv"] == pytest.approx(5.0, rel=1e-6)
    assert found["rail_drop_mv"] == pytest.approx(5.0, rel=1e-6)


def test_width_and_sheet_scale_the_drop(tmp_path):
    print("half the width doubles the drop, half the sheet resistance halves it")
    assert figures(tmp_path, LINE.replace(" 1 0.1", " 0.5 0.1"))["rail_drop_mv"] == pytest.approx(10.0, rel=1e-6)
    assert figures(tmp_path, LINE.replace(" 1 0.1", " 1 0.05"))["rail_drop_mv"] == pytest.approx(2.5, rel=1e-6)


def test_feed_at_both_ends_balances_symmetric_taps(tmp_path):
    print("a strap fed from both ends with taps at a quarter and three quarters")
    text = """rail vss
feed left
feed right
wire left a 25 1 0.1
wire a b 50 1 0.1
wire b right 25 1 0.1
tap 0 a 1e-3
tap 1 b 1e-3
"""
    assert figures(tmp_path, text)["rail_drop_mv"] == pytest.approx(0.0, abs=1e-9)
    # 3 mA at a and 1 mA at b on 2.5, 5 and 2.5 ohm, solved by hand: 6.25 mV at a, 3.75 mV at b
    uneven = text.replace("tap 0 a 1e-3", "tap 0 a 3e-3")
    assert figures(tmp_path, uneven)["rail_drop_mv"] == pytest.approx(2.5, rel=1e-6)


def test_worst_rail_in_both_orders(tmp_path):
    print("the larger spread of two rails, whichever comes first")
    small = LINE.replace("rail vdda", "rail vss").replace("1e-3", "2e-4")
    for text in (LINE + small, small + LINE):
        found = figures(tmp_path, text)
        assert found["rail_drop_mv"] == pytest.approx(5.0, rel=1e-6)
        assert found["rail_drop_vss_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("text, says", [
    ("", "no rail"),
    (LINE.replace("feed end\n", ""), "no feed"),
    (LINE.replace("tap 1 far 1e-3\n", ""), "at least 2"),
    (LINE.replace("wire mid far 50 1 0.1", "wire mid far fifty 1 0.1"), "not a number"),
    (LINE.replace("wire mid far 50 1 0.1", "wire mid far 50 0 0.1"), "must be positive"),
    (LINE.replace("wire mid far 50 1 0.1", "wire mid far 50 1"), "takes 5 fields"),
    (LINE.replace("wire mid far 50 1 0.1", "wire island far 50 1 0.1"), "no path to a feed"),
    (LINE.replace("rail vdda", "strap vdda"), "unknown entry"),
    ("feed end\n" + LINE, "before any rail"),
])
def test_garbled_tables_fail(tmp_path, text, says):
    print(f"a table with '{says}' must fail")
    assert says in fails(tmp_path, text)


def test_missing_file_fails(tmp_path):
    print("a missing table must fail")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode == 1
