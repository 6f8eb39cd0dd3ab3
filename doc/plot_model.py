#!/usr/bin/env python3
"""Model plots

Generates doc/shaper_pulse.png from the run folders of the model testbench at the three corners, and
doc/hit_probability.png and doc/held_peak.png from the model records (make plots).
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def read_csv(path):
    with path.open() as handle:
        return list(csv.DictReader(handle))


def shaper_pulse(runs, output):
    """Transistor shaper pulse at 1 pe and the model's fitted sections, each corner."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        folder = runs / corner
        time, _, shaper, _ = extract.read_table(folder / "chain.txt", 4)
        start = 1e-6
        base = shaper[time < start - 10e-9][-1]
        window = (time > start - 0.2e-6) & (time < start + 4e-6)
        axis.plot(1e6 * (time[window] - start), 1e3 * (shaper[window] - base), color=COLOURS[corner],
                  label=f"{corner}, transistors")

        # Step the model's sections on the same pulse
        values = read_parameters(folder / "knitag.params")
        samples = np.arange(start - 0.2e-6, start + 4e-6, extract.STEP) + extract.STEP / 2
        csa = extract.csa_response(values["charge_gain_v"], values["csa_decay_s"], values["csa_rise_s"],
                                   extract.pulse_current(samples, start, 1.0))
        names = extract.NAMES[3:11]
        model = extract.shaper_response(*[values[name] for name in names], csa)
        axis.plot(1e6 * (samples - start), 1e3 * model, color=COLOURS[corner], linestyle="--", linewidth=0.9,
                  label=f"{corner}, model")
    axis.set_xlabel("time after the anode pulse (us)")
    axis.set_ylabel("shaper output above baseline (mV)")
    axis.set_title("Shaper pulse at 1 pe")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def hit_probability(records, output):
    rows = read_csv(records / "hit_probability.csv")
    fits = {row["corner"]: row for row in read_csv(records / "hit_probability_fit.csv")}
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        charges = np.array([float(row["charge_pe"]) for row in chosen])
        probability = np.array([float(row["hit_probability"]) for row in chosen])
        middle = float(fits[corner]["fitted_threshold_pe"])
        spread = float(fits[corner]["fitted_sigma_pe"])
        axis.plot(charges, probability, "o", color=COLOURS[corner], markersize=3,
                  label=f"{corner}: 50% at {middle:.3f} pe, sigma {spread:.4f} pe")
        smooth = np.linspace(charges[0], charges[-1], 200)
        curve = [0.5 * (1 + math.erf((charge - middle) / (spread * math.sqrt(2)))) for charge in smooth]
        axis.plot(smooth, curve, color=COLOURS[corner], linewidth=0.8)
    axis.axvline(0.3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("injected charge (pe)")
    axis.set_ylabel("hit probability")
    axis.set_title("Hit probability at a programmed 0.3 pe")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def held_peak(records, output):
    rows = read_csv(records / "held_peak.csv")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), height_ratios=(2, 1))
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        charges = [float(row["charge_pe"]) for row in chosen]
        top.plot(charges, [float(row["amplitude_v"]) for row in chosen], color=COLOURS[corner], label=corner)
        bottom.plot(charges, [float(row["deviation_mv"]) for row in chosen], color=COLOURS[corner])
    top.set_ylabel("held peak above held baseline (V)")
    top.set_title("Held peak against charge")
    top.legend(fontsize=8)
    bottom.set_xlabel("injected charge (pe)")
    bottom.set_ylabel("from straight line (mV)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main(runs, records, doc):
    for corner in CORNERS:
        if not (runs / corner / "chain.txt").is_file():
            print(f"no model run at {corner} under {runs}; run make model-params", file=sys.stderr)
            return 1
    for name in ("hit_probability.csv", "hit_probability_fit.csv", "held_peak.csv"):
        if not (records / name).is_file():
            print(f"no {name} under {records}; run make records", file=sys.stderr)
            return 1
    shaper_pulse(runs, doc / "shaper_pulse.png")
    hit_probability(records, doc / "hit_probability.png")
    held_peak(records, doc / "held_peak.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])))
