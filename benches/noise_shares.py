#!/usr/bin/env python3
"""Noise shares by block"""

import os
import re
import sys
from pathlib import Path

TERM = re.compile(r"^\s*onoise_total_(\S.*?)\s*=\s*(\S+)\s*$")
GROUPS = ("bias", "csa_transistors", "csa_resistors", "shaper_transistors", "shaper_resistors", "core", "other")


def device_terms(lines):
    """{device: rms volts} of every device total; a device's own sub-terms are left out."""
    found = {}
    for line in lines:
        match = TERM.match(line)
        if match:
            found[match[1]] = float(match[2])
    names = sorted(found)
    totals = {}
    for name in names:
        if any(name.startswith(other) and name[len(other)] in "_ " for other in names if other != name and len(other) < len(name)):
            continue
        totals[name] = found[name]
    return totals


def group(device):
    path = device.split(".")
    instance = path[1] if path[0] == "n" and len(path) > 1 else path[0]
    resistor = re.search(r"(^|\.)n?r\w*$", device) is not None and "sg13" not in device
    if instance == "xbias":
        return "bias"
    if instance == "xcsa":
        return "csa_resistors" if resistor else "csa_transistors"
    if instance == "xshaper":
        return "shaper_resistors" if resistor else "shaper_transistors"
    if instance in ("xcore", "xprobe"):
        return "core"
    return "other"


def shares(totals):
    power = dict.fromkeys(GROUPS, 0.0)
    for device, volts in totals.items():
        power[group(device)] += volts * volts
    whole = sum(power.values())
    if whole <= 0:
        raise ValueError("no noise terms found")
    return {name: 100 * value / whole for name, value in power.items()}


def main(folder):
    # Read the device terms that the deck printed
    path = Path(folder) / "noise_terms.txt"
    totals = device_terms(path.read_text().split("\n"))
    if not totals:
        print(f"no device noise terms in {path}", file=sys.stderr)
        return 1

    # Print each block's share of the output noise power
    for name, value in shares(totals).items():
        print(f"share_{name}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
