# Tests of the model parameter measurements

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_params  # noqa: E402
from model_params import InputError  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.txt"
CODES = np.arange(-16, 17)
K = np.arange(16)

# Unequal slices, and a -1 side that differs from the +1 side
SOURCE_PLUS = (75 + 0.1 * K) * 1e-6
SINK_PLUS = (74 - 0.05 * K) * 1e-6
SOURCE_MINUS = (76 - 0.02 * K) * 1e-6
SINK_MINUS = (73 + 0.03 * K) * 1e-6


def levels():
    """I_P and I_N at each code from the slice currents above."""
    i_p, i_n = [], []
    for code in CODES:
        on = K < abs(code)
        if code >= 0:
            i_p.append(SOURCE_PLUS[on].sum())
            i_n.append(-SINK_PLUS[on].sum())
        else:
            i_p.append(-SINK_MINUS[on].sum())
            i_n.append(SOURCE_MINUS[on].sum())
    return np.array(i_p) + 1e-8, np.array(i_n) + 1e-8


# Level split

def test_split_recovers_each_slice_and_side():
    print("splitting 33 synthetic levels into slice currents")
    i_p, i_n = levels()
    split = model_params.split_levels(CODES, i_p, i_n)
    assert split["source_plus"] == pytest.approx(SOURCE_PLUS, abs=1e-12)
    assert split["sink_plus"] == pytest.approx(SINK_PLUS, abs=1e-12)
    assert split["source_minus"] == pytest.approx(SOURCE_MINUS, abs=1e-12)
    assert split["sink_minus"] == pytest.approx(SINK_MINUS, abs=1e-12)
    full = (SOURCE_PLUS.sum() + SINK_PLUS.sum() + SOURCE_MINUS.sum() + SINK_MINUS.sum()) / 2
    assert split["full_scale"] == pytest.approx(full, rel=1e-9)


def test_split_ignores_row_order():
    print("levels in reverse order give the same split")
    i_p, i_n = levels()
    split = model_params.split_levels(CODES[::-1], i_p[::-1], i_n[::-1])
    assert split["source_plus"] == pytest.approx(SOURCE_PLUS, abs=1e-12)
    assert split["sink_minus"] == pytest.approx(SINK_MINUS, abs=1e-12)


def test_split_fails_on_swapped_outputs():
    print("swapped outputs must fail")
    i_p, i_n = levels()
    with pytest.raises(InputError, match="not positive"):
        model_params.split_levels(CODES, i_n, i_p)


@pytest.mark.parametrize("change, message", [
    (lambda c, p, n: (c[:-1], p[:-1], n[:-1]), "missing code 16"),
    (lambda c, p, n: (np.append(c, 3), np.append(p, p[19]), np.append(n, n[19])), "more than once"),
    (lambda c, p, n: (c + 0.5, p, n), "not an integer"),
    (lambda c, p, n: (c, np.where(c == 4, np.nan, p), n), "not finite"),
])
def test_split_fails_on_bad_levels(change, message):
    print(f"bad levels must fail with '{message}'")
    i_p, i_n = levels()
    with pytest.raises(InputError, match=message):
        model_params.split_levels(*change(CODES.astype(float), i_p, i_n))


# Conductance and capacitance

def test_admittance_and_reading_at_600_mv():
    print("reading 100 fF and a conductance line at 0.6 V")
    freq = 45e6
    g, c = model_params.admittance(2e-6, 2 * math.pi * freq * 100e-15, freq)
    assert g == 2e-6
    assert c == pytest.approx(100e-15, rel=1e-9)
    # 1 uS at 0.54 V and 3 uS at 0.66 V read 2 uS at 0.6 V, in either order
    assert model_params.at_voltage([0.54, 0.66], [1.0, 3.0], 0.6) == pytest.approx(2.0)
    assert model_params.at_voltage([0.66, 0.54], [3.0, 1.0], 0.6) == pytest.approx(2.0)
    assert model_params.at_voltage([0.5, 0.7], [1.0, 3.0], 0.65) == pytest.approx(2.5)


def test_one_voltage_fails():
    print("two readings at one voltage must fail")
    with pytest.raises(InputError, match="two voltages"):
        model_params.at_voltage([0.6, 0.6], [1.0, 3.0], 0.6)
    with pytest.raises(InputError, match="not positive"):
        model_params.admittance(1e-6, 1e-6, 0)


# Transition charge

def exponential_step(before, after, tau, start=1e-9, stop=11e-9):
    time = np.linspace(0, 12e-9, 120001)
    current = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return time, current


@pytest.mark.parametrize("before, after", [(-75e-6, 75e-6), (75e-6, 0.0)])
def test_exponential_step_charge(before, after):
    print(f"charge of an exponential step from {before * 1e6:g} to {after * 1e6:g} uA")
    tau = 200e-12
    time, current = exponential_step(before, after, tau)
    q, crossing = model_params.step_charge(time, current, 0.5e-9, 10.5e-9, 10e-6)
    # The 50% crossing is at tau ln 2, and the tail beyond it holds (before - after) tau (1 - ln 2)
    assert crossing == pytest.approx(1e-9 + tau * math.log(2), abs=0.2e-12)
    assert q == pytest.approx((before - after) * tau * (1 - math.log(2)), rel=2e-3)


def test_glitch_charge_adds_to_a_sharp_step():
    print("a 20 fC glitch on a sharp step")
    time = np.linspace(0, 12e-9, 120001)
    current = np.where(time < 2e-9, 0.0, 75e-6)
    glitch = (time > 3e-9) & (time < 3.2e-9)
    current = current + np.where(glitch, 20e-15 / 0.2e-9, 0.0)
    q, crossing = model_params.step_charge(time, current, 1e-9, 11e-9, 10e-6)
    assert crossing == pytest.approx(2e-9, abs=0.2e-12)
    assert q == pytest.approx(20e-15, rel=2e-3)


def test_step_charge_fails_without_a_step():
    print("a window with no step must fail")
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(InputError, match="no current step"):
        model_params.step_charge(time, np.full_like(time, 75e-6), 1e-9, 11e-9, 10e-6)
    with pytest.raises(InputError, match="outside"):
        model_params.step_charge(time, np.full_like(time, 75e-6), 1e-9, 13e-9, 10e-6)


def test_charge_fit_sign_and_size():
    print("fitting q = 2 fC - 3 fF dv")
    dv = np.array([0.12, -0.12])
    q0, cx = model_params.fit_charge(dv, 2e-15 - 3e-15 * dv)
    assert q0 == pytest.approx(2e-15, abs=1e-21)
    assert cx == pytest.approx(-3e-15, abs=1e-21)
    with pytest.raises(InputError, match="two are needed"):
        model_params.fit_charge([0.12, 0.12], [1e-15, 2e-15])


def test_partner_of_each_change():
    print("the node each arriving section comes from")
    assert model_params.partner("plus", "minus", "outp") == "outn"
    assert model_params.partner("minus", "plus", "outn") == "outp"
    assert model_params.partner("dump", "plus", "outp") == "vdump"
    assert model_params.partner("minus", "dump", "outn") == "vdump"


def test_slice_sequence_covers_every_change():
    print("the slice transient passes through all six kinds of change")
    changes = set(zip(model.SLICE_SEQUENCE[:-1], model.SLICE_SEQUENCE[1:]))
    assert changes == set(model_params.TRANSITIONS)
    assert len(model.SLICE_SEQUENCE) - 1 == len(model_params.TRANSITIONS)


# Slice delays

def clocked_array(offsets, current_delay=700e-12):
    time = np.linspace(0, 30e-9, 30001)
    edges = [5e-9, 15e-9, 25e-9]

    def step(moment, sign):
        return sign * np.tanh((time - moment) / 50e-12)

    # clock low for 5 ns from each edge, and the outputs moving at 15 ns and 25 ns only
    clock = 1 - sum((step(edge, 1) - step(edge + 5e-9, 1)) / 2 for edge in edges)
    current = -1e-3 + 1e-3 * (1 + step(15e-9 + current_delay, 1)) - 1e-3 * (1 + step(25e-9 + current_delay, 1))
    gates = []
    for offset in offsets:
        up = 0.6 + 0.6 * step(15e-9 + 300e-12 + offset, 1) - 0.6 * (1 + step(25e-9 + 300e-12 + offset, 1))
        down = 0.6 - 0.6 * step(15e-9 + 320e-12 + offset, 1) + 0.6 * (1 + step(25e-9 + 320e-12 + offset, 1))
        gates.append([up, down])
    return time, clock, current, gates


def test_slice_delays_follow_their_gates():
    print("slice delays from a summed current and staggered gates")
    offsets = np.arange(16) * 2e-12
    time, clock, current, gates = clocked_array(offsets)
    delays, edges = model_params.slice_delays(time, clock, current, gates)
    assert edges == 2
    assert delays == pytest.approx(700e-12 + offsets - offsets.mean(), abs=0.5e-12)
    # the latest slice is the last one, not the first
    assert np.argmax(delays) == 15


def test_slice_delays_fail_on_a_dead_gate():
    print("a slice whose gates never switch must fail")
    time, clock, current, gates = clocked_array(np.zeros(16))
    gates[5] = [np.full_like(time, 1.2), np.zeros_like(time)]
    with pytest.raises(InputError, match="slice 5"):
        model_params.slice_delays(time, clock, current, gates)


def test_slice_delays_fail_without_a_step():
    print("a summed current that never moves must fail")
    time, clock, _, gates = clocked_array(np.zeros(16))
    with pytest.raises(InputError, match="no falling clock edge"):
        model_params.slice_delays(time, clock, np.sin(time * 1e3), gates)


# Parameter file

def test_case_file_reads_back():
    print(f"reading {CASE.name}")
    found = model_params.parse_params(CASE.read_text())
    assert found["trim_code"] == 6
    assert len(found["slices"]) == 16
    assert set(found["states"]) == {"plus", "minus", "dump"}
    assert len(found["transitions"]) == 12
    assert found["v_ref_v"] == pytest.approx(0.6)


def test_written_file_reads_back():
    print("writing and reading a parameter file")
    params = {
        "trim_code": 7,
        "fs_ma": 2.4,
        "slices": [(75.0 + k, 74.0 - k, 700.0 + k) for k in range(16)],
        "states": {state: [1.0, 2.0, 90.0, 91.0] for state in model_params.STATES},
        "transitions": {(a, b, o): (1.5, -2.5) for a, b in model_params.TRANSITIONS for o in model_params.OUTPUTS},
        "dump_cap_ff": 6.3,
        "v_ref_v": 0.6,
        "notes": ["test"],
    }
    found = model_params.parse_params(model_params.format_params(params))
    assert found["slices"][15] == pytest.approx([90.0, 59.0, 715.0])
    assert found["transitions"][("dump", "minus", "outn")] == pytest.approx([1.5, -2.5])
    assert found["states"]["dump"] == pytest.approx([1.0, 2.0, 90.0, 91.0])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("slice 3 ", "# slice 3 "), "missing 1 slice records"),
    (lambda text: text.replace("state dump", "state idle"), "unknown or repeated"),
    (lambda text: text.replace("fs_ma 2", "fs_ma x2"), "not a number"),
    (lambda text: text.replace("dump_cap_ff", "dump_cap_pf"), "unknown record"),
    (lambda text: text.replace("transition plus minus outp", "transition plus minus outp 1"), "fields"),
    (lambda text: text.replace("v_ref_v 0.6", "v_ref_v nan"), "not finite"),
    (lambda text: text + "trim_code 5\n", "repeated"),
])
def test_garbled_file_fails(edit, message):
    print(f"a garbled parameter file must fail with '{message}'")
    with pytest.raises(InputError, match=message):
        model_params.parse_params(edit(CASE.read_text()))


# Bench

def test_dump_capacitor_size_from_the_netlist(tmp_path):
    print("reading the dump capacitors' size")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nictri_switch a b\nXCkp cpx vss cap_cmim w=2u l=3u m=1\n"
                       "XCkn cnx vss cap_cmim w=2u l=3u m=1\nXM1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert model.dump_capacitor(netlist) == ("2u", "3u")
    netlist.write_text(".subckt nictri_switch a b\nXCkp cpx vss cap_cmim w=2u l=3u m=1\n"
                       "XCkn cnx vss cap_cmim w=2u l=2u m=1\n.ends\n")
    with pytest.raises(model.BenchError, match="2 sizes"):
        model.dump_capacitor(netlist)
    netlist.write_text(".subckt nictri_ctrl a b\n.ends\n")
    with pytest.raises(model.BenchError, match="no nictri_switch"):
        model.dump_capacitor(netlist)


def test_state_drives_move_between_clock_edges():
    print("checking the control stimulus")
    lines = model.state_drives(["dump", "plus", "minus"], 1.2)
    pos = next(line for line in lines if line.startswith("Vpos "))
    dmp = next(line for line in lines if line.startswith("Vdmp "))
    # plus from 13 ns, latched at the falling edge at 15 ns, then minus from 23 ns
    assert "1.3e-08 0 1.31e-08 1.2 2.3e-08 1.2 2.31e-08 0" in pos
    assert dmp.startswith("Vdmp dmp_drive 0 pwl(0 1.2 1.3e-08 1.2 1.31e-08 0")
    assert "Rneg neg_drive neg 500" in lines


def test_missing_model_fails(tmp_path):
    print("the model step without the model must fail")
    with pytest.raises(model.BenchError, match="model not built"):
        model.run_model(tmp_path, tmp_path / "model_params.txt", root=tmp_path)


def test_model_step_runs_the_tone(tmp_path, capsys):
    print("the model step plays the tone on a measured parameter file and prints its figures")
    model.run_model(tmp_path, ROOT / "tests" / "cases" / "model_params_tt.txt")
    printed = capsys.readouterr().out
    for name in ("fs_model_ma", "fs_error_pct", "sfdr_db"):
        assert len(re.findall(rf"(?m)^{name} = \S+$", printed)) == 1, name
    assert abs(float(re.search(r"(?m)^fs_error_pct = (\S+)$", printed).group(1))) < 2
    assert (tmp_path / "tone.txt").is_file()


def test_bench_outside_signoff_fails():
    print("the bench needs signoff's environment")
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "--params-only"],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
