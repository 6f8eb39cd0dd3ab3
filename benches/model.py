#!/usr/bin/env python3
"""Knitag model agreement on the held peak"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

# Frames after the tester frame, as in benches/model_channel.sp
CHARGES = [0.0, 1.0, 5.0]
COMPARED = {1.0: "1pe", 5.0: "5pe"}
MODEL_SOURCES = ["rtl/sequencer.sv", "model/knitag_channel.sv", "model/frames_tb.sv"]
FRAME_LINE = re.compile(
    r"^frame (\d+) charge_pe = (\S+) baseline_v = (\S+) peak_v = (\S+) amplitude_v = (\S+) hit = ([01xz]) "
    r"top_v = (\S+) top_time_ns = (\S+)$", re.M)


class BenchError(RuntimeError):
    pass


def peak_error_pct(model_amplitude, transistor_amplitude):
    """Magnitude of the model's held amplitude error, in % of the transistors'."""
    if not transistor_amplitude > 0:
        raise BenchError(f"transistor amplitude {transistor_amplitude} is not positive")
    return 100.0 * abs(model_amplitude - transistor_amplitude) / transistor_amplitude


def parse_model_frames(text, charges):
    """Frames that the model printed, one for each charge, or an error."""
    if "frames done" not in text:
        raise BenchError("the model run did not finish its frames")
    frames = []
    for match in FRAME_LINE.finditer(text):
        try:
            frames.append({
                "frame": int(match[1]), "charge_pe": float(match[2]), "baseline_v": float(match[3]),
                "peak_v": float(match[4]), "amplitude_v": float(match[5]), "hit": match[6],
                "top_v": float(match[7]), "top_time_ns": float(match[8]),
            })
        except ValueError as error:
            raise BenchError(f"unreadable model frame: {match[0]}") from error
    printed_lines = len(re.findall(r"(?m)^frame \d+ ", text))
    if printed_lines != len(frames):
        raise BenchError(f"{printed_lines - len(frames)} model frame lines could not be read")
    if [frame["charge_pe"] for frame in frames] != [round(charge, 4) for charge in charges]:
        raise BenchError(f"model frames {[frame['charge_pe'] for frame in frames]} against charges {charges}")
    return frames


def build_model(folder):
    image = Path(folder).resolve() / "frames.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_model(folder, parameters, charges, delay_code=None, extra=()):
    """Run the model's frames in Icarus; return the frames and the output."""
    folder = Path(folder).resolve()
    image = build_model(folder)
    charge_file = folder / "model_charges.txt"
    charge_file.write_text("".join(f"{charge}\n" for charge in charges))
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+charges={charge_file}"]
    if delay_code is not None:
        command.append(f"+delay={delay_code}")
    command += list(extra)
    print(f"model: running {' '.join(command[3:])}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "model_frames.log").write_text(output)
    if done.returncode != 0 or "FATAL" in output:
        raise BenchError(f"the model run failed:\n{output}")
    return parse_model_frames(output, charges), output


def run_channel(folder, header, netlist):
    """Transistor frames at 1 and 5 pe after the tester procedure."""
    log = extract.simulate(folder, ROOT / "benches" / "model_channel.sp", header, netlist)
    code = extract.printed(log, "delay_code")
    held = {}
    for label in COMPARED.values():
        hold = extract.printed(log, f"hold_start_{label}")
        strobe = extract.printed(log, f"strobe_start_{label}")
        if not (0 < hold < 200e-9 and hold < strobe < 3e-6):
            raise BenchError(f"frame at {label}: holds at {hold} s and {strobe} s are outside the frame")
        held[label] = extract.printed(log, f"held_peak_{label}") - extract.printed(log, f"held_base_{label}")
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"delay code {code} is not a code")
    return int(code), held


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # Extract the model's parameters from the blocks
    parameters, quality = extract.extract(folder, header, netlist, corner)
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")

    # Simulate the transistor channel, then the model at its DELAY code
    code, transistor = run_channel(folder, header, netlist)
    print(f"delay_code = {code}")
    frames, _ = run_model(folder, folder / "knitag.params", CHARGES, code)

    # Compare each held amplitude from its own baseline
    for frame in frames:
        label = COMPARED.get(frame["charge_pe"])
        if label is None:
            continue
        print(f"model_amplitude_{label}_v = {frame['amplitude_v']:.6f}")
        print(f"transistor_amplitude_{label}_v = {transistor[label]:.6f}")
        print(f"peak_error_pct = {peak_error_pct(frame['amplitude_v'], transistor[label]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractionError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
