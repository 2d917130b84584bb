#!/usr/bin/env python3
# Trimmed transient bench runner

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from table import InputError, read_table  # noqa: E402

PERIOD = 10e-9
CODE_DELAY = 3e-9
LEAD_PERIODS = 4
SAMPLE_GUARD = 0.2e-9
TRIM_MINUTES = 5
UPPER_LEVELS = ["spice/nictri_slice.spice", "spice/nictri_array.spice", "spice/nictri.spice"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def expand(lines):
    """The lines with each .include of a file under $ROOT replaced by that file, and $ROOT filled in.

    ngspice does not expand $ROOT in an included file, so files under $ROOT are read in here,
    and so are the files that they include from $ROOT.
    """
    body = []
    for line in lines:
        included = re.match(r"(?i)\s*\.include\s+\$ROOT/(\S+)", line)
        if included:
            try:
                text = (ROOT / included[1]).read_text()
            except OSError as error:
                raise BenchError(f"cannot read {included[1]} ({error.strerror})") from None
            body += expand(text.splitlines())
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    return body


def deck_body(path):
    """The deck's lines without its title and .end, with the files it includes from $ROOT read in."""
    lines = [line for line in Path(path).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join(expand(lines))


def compose(title, parts, folder, name):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    text = [title, f'.include "{header}"', f'.include "{netlist}"', f".include {KIT_CELLS}"]
    text += [f'.include "{ROOT / level}"' for level in UPPER_LEVELS]
    text += parts + [".end", ""]
    path = Path(folder) / name
    path.write_text("\n".join(text))
    return path


def simulate(deck, minutes):
    """Run ngspice in the deck's folder; any error line fails the bench."""
    print(f"running {deck.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} did not finish in {minutes} minutes") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b(?!\s*=)|.*([Tt]imestep too small|Unable to open|mismatched XSPICE)", line)]
    if errors or done.returncode:
        raise BenchError(f"{deck.name}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the trim deck printed no {name}")
    return float(found[-1])


def stimulus(codes, vddd):
    """PWL code bits through the source resistance, and the sample times of each level."""
    sequence = [0] * LEAD_PERIODS + codes + [0, 0]
    lines = ["* code stimulus"]
    for bit in range(6):
        points = [(0.0, 0.0)]
        for index, code in enumerate(sequence):
            level = vddd * ((code & 0x3F) >> bit & 1)
            start = index * PERIOD + CODE_DELAY
            points += [(start, points[-1][1]), (start + 100e-12, level)]
        pwl = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)
        lines += [f"Vcode{bit} code_drive{bit} 0 pwl({pwl})", f"Rcode{bit} code_drive{bit} code{bit} 500"]
    stop = (LEAD_PERIODS + len(codes) + 2) * PERIOD + PERIOD / 2
    lines.append(f".param tstop={stop:.4g}")
    samples = [(LEAD_PERIODS + index + 2) * PERIOD + PERIOD / 2 - SAMPLE_GUARD for index in range(len(codes))]
    return "\n".join(lines), samples


def step_limit(seconds):
    """The .param line that caps the transient's time step."""
    if not 0 < seconds <= PERIOD / 10:
        raise BenchError(f"a time step of {seconds:g} s is outside (0, {PERIOD / 10:g}] s")
    return f".param tmax={seconds:.4g}"


def level_of(code):
    """The level that a 6-bit two's-complement code should give, clamped to +/-16."""
    value = code - 64 if code >= 32 else code
    return max(-16, min(16, value))


def sample_levels(wave, codes, samples, folder):
    """Write the level at the end of each period against its ideal code."""
    try:
        table = read_table(wave, ["time", "idiff"])
    except InputError as error:
        raise BenchError(f"{wave}: {error}") from None
    time, current = table["time"], table["idiff"]
    rows = ["code idiff"]
    for code, when in zip(codes, samples):
        if not time[0] <= when <= time[-1]:
            raise BenchError(f"{wave}: no data at {when:.4g} s")
        value = float(np.interp(when, time, current))
        rows.append(f"{level_of(code & 0x3F)} {value:.12g}")
    path = Path(folder) / "levels.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def pass_figures(command, shell=False, cwd=None):
    """Run a measurement, print its figures, and fail the bench if it fails."""
    done = subprocess.run(command, shell=shell, cwd=cwd, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode:
        raise BenchError(done.stderr.strip() or f"{command} failed")


def main():
    parser = argparse.ArgumentParser(description="Trim the DAC in a DC deck, then run a transient deck at that code.")
    parser.add_argument("deck")
    parser.add_argument("--codes", default="", help="comma-separated codes, one a clock period")
    parser.add_argument("--levels", action="store_true", help="judge the settled level of each period")
    parser.add_argument("--post", default="", help="a command run in the run folder afterwards")
    parser.add_argument("--minutes", type=float, default=24, help="time limit of the transient deck")
    parser.add_argument("--max-step", type=float, default=0.2e-9, help="largest time step of the transient, s")
    args = parser.parse_args()

    try:
        folder = environment("SIGNOFF_DIR")
        vddd = float(os.environ.get("SIGNOFF_VDDD", environment("SIGNOFF_VDD")))

        # trim in a DC deck of the same cells
        trim_deck = compose("* Nictri trim search", [f'.include "{ROOT}/benches/include/dc_fixture.inc"',
                            f'.include "{ROOT}/benches/include/trim_search.inc"'], folder, "trim.sp")
        log = simulate(trim_deck, TRIM_MINUTES)
        trim_code, full_scale = int(figure(log, "trim_code")), figure(log, "ifs_ma")
        print(f"trim_code = {trim_code}")
        print(f"ifs_ma = {full_scale:.6g}")

        # run the transient at that code
        codes = [int(word) for word in args.codes.split(",") if word.strip()]
        parts = [f".param trim_setting={trim_code}", step_limit(args.max_step)]
        samples = []
        if codes:
            text, samples = stimulus(codes, vddd)
            (Path(folder) / "stimulus.inc").write_text(text + "\n")
            parts.append(".include stimulus.inc")
        parts.append(deck_body(ROOT / args.deck))
        simulate(compose(f"* {Path(args.deck).stem} at trim code {trim_code}", parts, folder, "transient.sp"), args.minutes)

        # judge the settled levels
        if args.levels:
            levels = sample_levels(Path(folder) / "wave.txt", codes, samples, folder)
            pass_figures([sys.executable, str(ROOT / "scripts/linearity.py"), str(levels), "--name", "level_error_lsb"])
        if args.post:
            pass_figures(args.post.replace("$ROOT", str(ROOT)), shell=True, cwd=folder)
    except BenchError as error:
        print(f"run_trimmed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
