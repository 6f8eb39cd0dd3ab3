#!/usr/bin/env python3
"""Knitag logic testbench runner"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "model/knitag_channel.sv", "benches/logic_tb.sv"]
PARAMETERS = "model/params/tt.params"
SEED = 1
FIGURES = ("failures", "unknown_outputs")
CLOSING = "logic bench done"
COMPILE_SECONDS = 300
RUN_SECONDS = 1800


class BenchError(RuntimeError):
    pass


def judge(text, returncode=0):
    """The bench's figures from its output, or an error when the run is not complete."""
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if not re.search(rf"(?m)^{re.escape(CLOSING)}\s*$", text):
        raise BenchError(f"the closing line '{CLOSING}' is missing")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(values) != 1:
            raise BenchError(f"{len(values)} lines give {name}, one expected")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{name} = {values[0].strip()} is not a count")
        figures[name] = int(values[0])
    return figures


def build(folder):
    image = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    print(f"logic: compiling {' '.join(SOURCES)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(folder, image):
    """Run the image, echoing its lines as they come, and kill it after RUN_SECONDS."""
    command = ["vvp", "-n", str(image), f"+params={ROOT / PARAMETERS}", f"+seed={SEED}"]
    print(f"logic: running vvp with {PARAMETERS}, seed {SEED}", flush=True)
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        timer = threading.Timer(RUN_SECONDS, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                print(line, end="", flush=True)
            process.wait()
        finally:
            timer.cancel()
    text = "".join(lines)
    (folder / "logic.log").write_text(text)
    if process.returncode < 0:
        raise BenchError(f"vvp was killed after {RUN_SECONDS} s")
    return text, process.returncode


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    text, returncode = simulate(folder, build(folder))
    figures = judge(text, returncode)

    # Print the figures again as the runner's own
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
