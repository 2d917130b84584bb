#!/usr/bin/env python3
# Decoder logic bench runner

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "nictri_decoder.sv"
MODEL = ROOT / "model" / "nictri_model.sv"
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
TIMEOUT = 300

BENCHES = {
    "bench": ("logic_tb", [DECODER, MODEL, ROOT / "tests" / "logic_tb.sv"], "failures"),
    "reset": ("reset_tb", [DECODER, ROOT / "tests" / "reset_tb.sv"], "unknown_outputs"),
}


class BenchError(Exception):
    pass


def say(message):
    print(f"logic: {message}", flush=True)


def call(command):
    say("run " + " ".join(str(part) for part in command))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {TIMEOUT} s") from None
    if result.returncode != 0:
        raise BenchError(f"exit {result.returncode}\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def run_bench(which, build, params):
    top, sources, name = BENCHES[which]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")

    # Compile, then simulate
    compiled = build / f"{top}.vvp"
    call(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled)] + [str(source) for source in sources])
    text = call(["vvp", "-n", str(compiled), f"+params={params}"])
    (build / f"{top}.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("phase:", "FAIL")):
            say(line)
    say(f"{top} made {figure(text, 'checks')} checks")
    return name, figure(text, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decoder's logic bench around the model and its reset test.")
    parser.add_argument("which", nargs="?", choices=["bench", "reset", "both"], default="both")
    parser.add_argument("--build", default=str(ROOT / "build" / "model"), help="folder for the compiled benches")
    parser.add_argument("--params", default=str(IDEAL), help="model parameter file of the logic bench")
    args = parser.parse_args(argv)

    build = Path(args.build)
    figures = []
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool {tool}")
        if not Path(args.params).is_file():
            raise BenchError(f"missing parameter file {args.params}")
        build.mkdir(parents=True, exist_ok=True)
        for which in (["bench", "reset"] if args.which == "both" else [args.which]):
            figures.append(run_bench(which, build, Path(args.params).resolve()))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
