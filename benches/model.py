#!/usr/bin/env python3
# Model parameters and tone

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402
from model_params import OUTPUTS, STATES, TRANSITIONS  # noqa: E402
from run_trimmed import BenchError, compose, environment, figure, simulate  # noqa: E402
from settling import falling_edges  # noqa: E402
from table import InputError, read_table  # noqa: E402

PERIOD = 10e-9
V_REF = 0.6
SWING = 0.06
PAIRS = [(V_REF + SWING, V_REF - SWING), (V_REF - SWING, V_REF + SWING)]
STATE_CODES = {"plus": 1, "minus": -1, "dump": 0}
CONTROLS = {"plus": (1, 0, 0), "minus": (0, 1, 0), "dump": (0, 0, 1)}
SLICE_SEQUENCE = ["dump", "plus", "minus", "dump", "minus", "plus", "dump"]
G_FREQ = 1e3
C_FREQ = 45e6
MODEL_FILES = ["rtl/nictri_decoder.sv", "model/nictri_model.sv", "model/tone_tb.sv", "scripts/tone_codes.py", "scripts/sfdr.py"]
TONE_SEED = 1
DC_OPTIONS = "option reltol=1e-5 rshunt=1e9 klu"
TRAN_OPTIONS = ".options klu method=gear reltol=1e-4 rshunt=1e9"


def table(path, columns):
    try:
        return read_table(path, columns)
    except InputError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def measured(step):
    """Run a measurement step, turning a bad input into a bench failure."""
    try:
        return step()
    except InputError as error:
        raise BenchError(str(error)) from None


def timed(deck, minutes, costs):
    start = time.monotonic()
    log = simulate(deck, minutes)
    costs[deck.stem] = time.monotonic() - start
    print(f"{deck.name} took {costs[deck.stem]:.1f} s", flush=True)
    return log


def dump_capacitor(netlist):
    """Size of the dump capacitors in nictri_switch, as the netlist gives them."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+nictri_switch\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} holds no nictri_switch")
    sizes = set()
    for line in body[1].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "cap_cmim" in (word.lower() for word in words):
            size = dict(re.findall(r"(?i)\b(w|l)=(\S+)", line))
            if set(size) != {"w", "l"}:
                raise BenchError(f"dump capacitor without w and l: {line.strip()}")
            sizes.add((size["w"], size["l"]))
    if len(sizes) != 1:
        raise BenchError(f"nictri_switch has {len(sizes)} sizes of cap_cmim, one dump capacitor size is expected")
    return sizes.pop()


# Decks

def levels_deck(folder):
    control = [
        ".control",
        "* step the 33 codes at the trimmed full scale",
        "dc vcode -16 16 1",
        "let i_p = i(vsense_p)",
        "let i_n = i(vsense_n)",
        "let code = v(code)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata levels.txt code i_p i_n",
        ".endc",
    ]
    parts = [f'.include "{ROOT}/benches/include/dc_fixture.inc"',
             f'.include "{ROOT}/benches/include/trim_search.inc"'] + control
    return compose("* Nictri levels for the model", parts, folder, "levels.sp")


def state_drives(states, vddd, dc=False):
    """pos, neg and dmp sources, each through 500 ohm, for one state each clock period.

    Each control moves 3 ns after its period's rising clock edge, while the slice
    latch is closed, and the slice takes it at the falling edge 2 ns later.
    """
    lines = []
    for index, name in enumerate(("pos", "neg", "dmp")):
        levels = [vddd * CONTROLS[state][index] for state in states]
        if dc:
            lines.append(f"V{name} {name}_drive 0 {levels[0]:.4g}")
        else:
            points = [(0.0, levels[0])]
            for period, level in enumerate(levels[1:], start=1):
                start = period * PERIOD + 3e-9
                points += [(start, points[-1][1]), (start + 100e-12, level)]
            pwl = " ".join(f"{moment:.4g} {value:.4g}" for moment, value in points)
            lines.append(f"V{name} {name}_drive 0 pwl({pwl})")
        lines.append(f"R{name} {name}_drive {name} 500")
    return lines


def slice_parts(trim_code):
    return [f".param trim_setting={trim_code} vout_p={PAIRS[0][0]} vout_n={PAIRS[0][1]}",
            f'.include "{ROOT}/benches/include/slice_fixture.inc"']


def slice_ac_deck(folder, trim_code, vddd, capacitor):
    lines = slice_parts(trim_code) + [
        "* clock held low, so the slice latch is transparent",
        "Vclk clk_drive 0 0",
        "Rclk clk_drive clk 100",
    ] + state_drives(["dump"], vddd, dc=True) + [
        "* dump capacitor alone",
        f"Xdump_cap cap_top 0 cap_cmim w={capacitor[0]} l={capacitor[1]}",
        "Vcap cap_top 0 0 ac 1",
        ".control",
        DC_OPTIONS,
        'echo "state pair output freq v_dc y_re y_im" > slice_ac.txt',
    ]

    # drive each output in turn at each state and voltage pair
    for state in STATES:
        for index, name in enumerate(("pos", "neg", "dmp")):
            lines.append(f"alter v{name} dc = {vddd * CONTROLS[state][index]:.4g}")
        for pair, (v_p, v_n) in enumerate(PAIRS):
            lines += [f"alter vop dc = {v_p}", f"alter von dc = {v_n}", "op",
                      "let v_dc = v(outp)", 'set v_outp = "$&v_dc"', "let v_dc = v(outn)", 'set v_outn = "$&v_dc"']
            for output, (source, other) in enumerate([("vop", "von"), ("von", "vop")]):
                lines += [f"alter @{source}[acmag] = 1", f"alter @{other}[acmag] = 0"]
                for freq in (G_FREQ, C_FREQ):
                    lines += [f"ac lin 1 {freq:g} {freq:g}",
                              f"let y = -i({source}) / v({OUTPUTS[output]})",
                              "let y_re = real(y)", "let y_im = imag(y)",
                              f'echo "{STATE_CODES[state]} {pair} {output} {freq:g} $v_{OUTPUTS[output]} $&y_re $&y_im" >> slice_ac.txt']
    lines += [
        "* dump capacitor at 45 MHz",
        f"ac lin 1 {C_FREQ:g} {C_FREQ:g}",
        "let y = -i(vcap) / v(cap_top)",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        'echo "freq y_re y_im" > dump_cap.txt',
        f'echo "{C_FREQ:g} $&y_re $&y_im" >> dump_cap.txt',
        ".endc",
    ]
    return compose("* Nictri slice admittance for the model", lines, folder, "slice_ac.sp")


def slice_tran_deck(folder, trim_code, vddd):
    stop = len(SLICE_SEQUENCE) * PERIOD + 5e-9
    lines = slice_parts(trim_code) + [
        "* 100 MHz clock through 50 ohm, falling at 5 ns, 15 ns and so on",
        f"Vclk clk_drive 0 pulse(0 {vddd} 0 50p 50p 4.95n 10n)",
        "Rclk clk_drive clk 50",
    ] + state_drives(SLICE_SEQUENCE, vddd) + [
        TRAN_OPTIONS,
        ".control",
        "save v(clk) i(vop) i(von) v(outp) v(outn) v(vdump)",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for pair, (v_p, v_n) in enumerate(PAIRS):
        lines += [f"alter vop dc = {v_p}", f"alter von dc = {v_n}", f"tran 10p {stop:.4g}",
                  "let clk = v(clk)", "let i_p = i(vop)", "let i_n = i(von)",
                  "let v_outp = v(outp)", "let v_outn = v(outn)", "let v_dump = v(vdump)",
                  f"wrdata slice_tran{pair}.txt clk i_p i_n v_outp v_outn v_dump"]
    lines.append(".endc")
    return compose("* Nictri slice transitions for the model", lines, folder, "slice_tran.sp")


def array_tran_deck(folder, trim_code, vddd):
    slices = model_params.SLICES
    lines = [
        f'.include "{ROOT}/benches/include/macro_fixture.inc"',
        f"Vtrim trim_code 0 {trim_code}",
        "* 100 MHz clock through 50 ohm at the macro's clk pin, falling at 2 ns, 12 ns and 22 ns",
        f"Vclk clk_drive 0 pulse({vddd} 0 2n 50p 50p 4.95n 10n)",
        "Rclk clk_drive clk 50",
        "* every slice from -1 to +1 at 12 ns and back at 22 ns",
        f"Vpos pos_drive 0 pulse(0 {vddd} 7.5n 100p 100p 9.9n 20n)",
        f"Vneg neg_drive 0 pulse({vddd} 0 7.5n 100p 100p 9.9n 20n)",
    ]
    for k in range(slices):
        lines += [f"Rpos{k} pos_drive pos{k} 500", f"Rneg{k} neg_drive neg{k} 500", f"Rdmp{k} 0 dmp{k} 500"]
    gates = [(f"{gate}{k}", f"v(xdut.xarray.xslice{k}.{gate})") for k in range(slices) for gate in ("sgp_p", "sgn_n")]
    lines += [TRAN_OPTIONS, ".control", "save v(clk) i(vsense_p) i(vsense_n) " + " ".join(node for _, node in gates),
              "tran 10p 25n 0 50p", "let clk = v(clk)", "let i_p = i(vsense_p)", "let i_n = i(vsense_n)"]
    lines += [f"let {name} = {node}" for name, node in gates]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata array_tran.txt clk i_p i_n " + " ".join(name for name, _ in gates), ".endc"]
    return compose("* Nictri array delays for the model", lines, folder, "array_tran.sp")


# Measurements

def slice_states(path):
    data = table(path, ["state", "pair", "output", "freq", "v_dc", "y_re", "y_im"])
    states = {}
    for state in STATES:
        figures = []
        for quantity, freq in (("g", G_FREQ), ("c", C_FREQ)):
            for output in range(len(OUTPUTS)):
                rows = ((data["state"] == STATE_CODES[state]) & (data["output"] == output)
                        & np.isclose(data["freq"], freq, rtol=1e-6))
                if rows.sum() != len(PAIRS):
                    raise BenchError(f"{path.name}: {rows.sum()} rows for {state} {OUTPUTS[output]} at {freq:g} Hz")
                g, c = model_params.admittance(data["y_re"][rows], data["y_im"][rows], freq)
                values = g * 1e6 if quantity == "g" else c * 1e15
                figures.append(measured(lambda: model_params.at_voltage(data["v_dc"][rows], values, V_REF)))
        states[state] = figures
    return states


def transitions(folder):
    """Charge of every kind of change at each output and voltage pair, fitted over the pairs."""
    charges = {}
    for pair in range(len(PAIRS)):
        path = Path(folder) / f"slice_tran{pair}.txt"
        data = table(path, ["time", "clk", "i_p", "i_n", "v_outp", "v_outn", "v_dump"])
        moment = data["time"]
        edges = measured(lambda: falling_edges(moment, data["clk"]))
        if len(edges) < len(SLICE_SEQUENCE):
            raise BenchError(f"{path.name}: {len(edges)} falling clock edges, {len(SLICE_SEQUENCE)} expected")
        voltage = {"outp": data["v_outp"], "outn": data["v_outn"], "vdump": data["v_dump"]}
        for index in range(1, len(SLICE_SEQUENCE)):
            before, after = SLICE_SEQUENCE[index - 1], SLICE_SEQUENCE[index]
            start = edges[index]
            for output, current in (("outp", data["i_p"]), ("outn", data["i_n"])):
                q, _ = measured(lambda: model_params.step_charge(moment, current, start, start + PERIOD - 0.1e-9, 10e-6))
                other = model_params.partner(before, after, output)
                dv = np.interp(start, moment, voltage[other]) - np.interp(start, moment, voltage[output])
                charges.setdefault((before, after, output), []).append((dv, q))

    fits = {}
    for key, points in charges.items():
        dv, q = zip(*points)
        q0, cx = measured(lambda: model_params.fit_charge(dv, q))
        fits[key] = (q0 * 1e15, cx * 1e15)
    missing = [key for key in ((a, b, o) for a, b in TRANSITIONS for o in OUTPUTS) if key not in fits]
    if missing:
        raise BenchError(f"the slice sequence leaves out {' '.join(missing[0])}")
    return fits


def array_delays(path):
    slices = model_params.SLICES
    names = [f"{gate}{k}" for k in range(slices) for gate in ("sgp_p", "sgn_n")]
    data = table(path, ["time", "clk", "i_p", "i_n"] + names)
    gates = [[data[f"sgp_p{k}"], data[f"sgn_n{k}"]] for k in range(slices)]
    # Skip the first falling edge, which only settles the latches from the operating point
    delays, edges = measured(lambda: model_params.slice_delays(data["time"], data["clk"], data["i_p"] - data["i_n"],
                                                              gates, start=5e-9))
    if edges != 2:
        raise BenchError(f"{path.name}: {edges} switching edges, 2 expected")
    return delays


def dump_cap(path):
    data = table(path, ["freq", "y_re", "y_im"])
    _, c = model_params.admittance(data["y_re"][0], data["y_im"][0], data["freq"][0])
    if not c > 0:
        raise BenchError(f"{path.name}: dump capacitor reads {c:g} F")
    return c * 1e15


# Model step

def run_model(folder, params_path, root=ROOT):
    missing = [name for name in MODEL_FILES if not (root / name).is_file()]
    if missing:
        raise BenchError(f"model not built: {', '.join(missing)} missing")
    decoder, model, bench, codes, sfdr = (str(root / name) for name in MODEL_FILES)

    # Write the tone, run it through the decoder and the model, and judge its spectrum
    steps = [
        [sys.executable, codes, "tone_codes.txt", "--seed", str(TONE_SEED)],
        ["iverilog", "-g2012", "-s", "tone_tb", "-o", "tone.vvp", decoder, model, bench],
        ["vvp", "-n", "tone.vvp", f"+params={params_path}", "+codes=tone_codes.txt", "+record=tone.txt"],
        [sys.executable, sfdr, "tone.txt"],
    ]
    for command in steps:
        print(f"running {Path(command[0]).name} {Path(command[1]).name}", flush=True)
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        print(done.stdout, end="", flush=True)
        if done.returncode:
            raise BenchError(f"{Path(command[0]).name} {Path(command[1]).name}: "
                             f"{done.stderr.strip() or f'exit code {done.returncode}'}")

        # Check the model's own figures
        if command[0] == "vvp":
            for name in ("fs_model_ma", "fs_error_pct", "control_faults"):
                if len(re.findall(rf"(?m)^{name} = \S+$", done.stdout)) != 1:
                    raise BenchError(f"the tone bench printed no single '{name} = ' line")
            if figure(done.stdout, "control_faults") != 0:
                raise BenchError("the model latched controls that were not one state")


# Main

def key_figures(params, sides):
    slices = np.array(params["slices"])
    figures = [("trim_code", params["trim_code"]), ("fs_ma", params["fs_ma"])]
    for column, name in ((0, "source"), (1, "sink")):
        figures += [(f"{name}_ua_mean", slices[:, column].mean()),
                    (f"{name}_ua_sigma", slices[:, column].std(ddof=1)),
                    (f"{name}_ua_spread", np.ptp(slices[:, column]))]
    figures.append(("sign_difference_na", sides * 1e3))
    # Round the spread to 1 fs, so identical slices read 0 rather than rounding noise
    figures += [("delay_ps_mean", slices[:, 2].mean()), ("delay_ps_spread", round(float(np.ptp(slices[:, 2])), 3))]
    for state in STATES:
        g_p, g_n, c_p, c_n = params["states"][state]
        figures += [(f"g_{state}_outp_us", g_p), (f"g_{state}_outn_us", g_n),
                    (f"c_{state}_outp_ff", c_p), (f"c_{state}_outn_ff", c_n)]
    q0 = [value[0] for value in params["transitions"].values()]
    cx = [value[1] for value in params["transitions"].values()]
    figures += [("q0_max_fc", max(q0, key=abs)), ("cx_max_ff", max(cx, key=abs)),
                ("dump_cap_ff", params["dump_cap_ff"])]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure the model's parameters on transistors, then run the model's tone.")
    parser.add_argument("--params-only", action="store_true", help="stop after writing model_params.txt")
    args = parser.parse_args()

    costs = {}
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = environment("SIGNOFF_NETLIST")
        vddd = float(os.environ.get("SIGNOFF_VDDD", environment("SIGNOFF_VDD")))
        corner = environment("SIGNOFF_CORNER")
        seed = os.environ.get("SIGNOFF_SEED", "")

        # trim, then step the 33 codes
        log = timed(levels_deck(folder), 8, costs)
        trim_code = int(figure(log, "trim_code"))
        levels = table(folder / "levels.txt", ["code", "i_p", "i_n"])
        split = measured(lambda: model_params.split_levels(levels["code"], levels["i_p"], levels["i_n"]))
        print(f"trim code {trim_code}, full scale {split['full_scale'] * 1e3:.6g} mA", flush=True)

        # one slice in each state, then through every change
        capacitor = dump_capacitor(netlist)
        timed(slice_ac_deck(folder, trim_code, vddd, capacitor), 2, costs)
        timed(slice_tran_deck(folder, trim_code, vddd), 3, costs)

        # the array through -1 to +1 and back
        timed(array_tran_deck(folder, trim_code, vddd), 4, costs)

        start = time.monotonic()
        sources = (split["source_plus"] + split["source_minus"]) / 2
        sinks = (split["sink_plus"] + split["sink_minus"]) / 2
        sides = float(np.max(np.abs(np.concatenate([split["source_plus"] - split["source_minus"],
                                                    split["sink_plus"] - split["sink_minus"]])))) * 1e6
        delays = array_delays(folder / "array_tran.txt")
        params = {
            "trim_code": trim_code,
            "fs_ma": split["full_scale"] * 1e3,
            "slices": [(s * 1e6, n * 1e6, d * 1e12) for s, n, d in zip(sources, sinks, delays)],
            "states": slice_states(folder / "slice_ac.txt"),
            "transitions": transitions(folder),
            "dump_cap_ff": dump_cap(folder / "dump_cap.txt"),
            "v_ref_v": V_REF,
            "notes": [
                f"corner {corner}" + (f", mismatch sample {seed}" if seed else ", no mismatch"),
                "slice currents: means of the +1 and -1 steps of the whole circuit's DC levels,",
                f"  which differ by at most {sides:.4g} uA; each output is held at 600 mV through 50 ohm",
                "slice delays: falling clk edge at the macro's pin to the summed output current's 50% crossing,",
                "  spread over the slices by their switch gates; a schematic array gives every slice the same delay",
                f"states and transitions: one slice with its own bias blocks, outputs at {PAIRS[0][0]:g} and {PAIRS[0][1]:g} V",
                "  through 50 ohm, read at 0.6 V; the array's output bus load is not included",
                "q: charge beyond an ideal step at the current's 50% crossing, over one clock period",
            ],
        }
        text = model_params.format_params(params)
        measured(lambda: model_params.parse_params(text))
        params_path = folder / "model_params.txt"
        params_path.write_text(text)
        costs["measurement"] = time.monotonic() - start
        print(f"wrote {params_path}", flush=True)
        print("run times: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in costs.items()), flush=True)

        for name, value in key_figures(params, sides):
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")

        if not args.params_only:
            run_model(folder, params_path)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
