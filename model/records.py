#!/usr/bin/env python3
"""Knitag records from the real-number model"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
THRESHOLDS = [round(0.1 * step, 1) for step in range(1, 11)]
PROBABILITY_STEPS = [round(-0.03 + 0.003 * step, 3) for step in range(21)]
PROBABILITY_FRAMES = 100
HELD_CHARGES = [round(0.05 * step, 2) for step in range(101)]
THRESHOLD_LIMIT = 0.08
SEED = 1


class RecordError(RuntimeError):
    pass


def parameters(corner):
    path = ROOT / "model" / "params" / f"{corner}.params"
    if not path.is_file():
        raise RecordError(f"missing {path}; run make model-params")
    return path


def trip_charge(folder, corner, threshold):
    """Charge at which HIT turns on, by bisection over model frames."""
    image = model.build_model(folder)
    command = ["vvp", "-n", str(image), f"+params={parameters(corner)}", f"+threshold_pe={threshold}",
               "+bisect_steps=12"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.findall(r"(?m)^trip_pe = (\S+)$", done.stdout)
    if done.returncode != 0 or "frames done" not in done.stdout or len(found) != 1:
        raise RecordError(f"bisection at {corner}, {threshold} pe failed:\n{done.stdout}{done.stderr}")
    return float(found[0])


def threshold_record(folder):
    """Threshold error over programmed values from 0.1 to 1.0 pe at each corner."""
    rows = []
    for corner in CORNERS:
        for threshold in THRESHOLDS:
            trip = trip_charge(folder, corner, threshold)
            rows.append({"corner": corner, "programmed_pe": threshold, "trip_pe": round(trip, 5),
                         "error_pe": round(trip - threshold, 5)})
            print(f"threshold {corner} {threshold:.1f} pe: trip {trip:.4f} pe, error {trip - threshold:+.4f} pe",
                  flush=True)
    return rows


def noise_of_bench(corner):
    """Input-referred noise that the noise testbench prints at a corner."""
    print(f"noise testbench at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", "signoff/knitag.toml", "noise", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    found = re.findall(r"[ ,:]noise_pe=([-+0-9.eE]+)", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise RecordError(f"the noise testbench at {corner} gave no single noise_pe:\n{done.stdout}{done.stderr}")
    return float(found[0])


def gain_of_model(folder, corner):
    """Held amplitude of a 1 pe frame, V."""
    frames, _ = model.run_model(folder, parameters(corner), [0.0, 1.0])
    return frames[1]["amplitude_v"]


def probability_record(folder):
    """Hit probability against charge around 0.3 pe, with each held sample given the testbench noise."""
    rows = []
    summary = []
    for corner in CORNERS:
        noise_pe = noise_of_bench(corner)
        gain = gain_of_model(folder, corner)

        # Centre the charges on the noiseless trip of this corner
        trip = trip_charge(folder, corner, 0.3)
        centred = [round(trip + step, 4) for step in PROBABILITY_STEPS]

        # Split the amplitude noise between the two independent held samples
        sample_rms = noise_pe * gain / math.sqrt(2.0)
        charges = [charge for charge in centred for _ in range(PROBABILITY_FRAMES)]
        frames, _ = model.run_model(folder, parameters(corner), charges, None,
                                    [f"+noise_v={sample_rms:.6e}", f"+seed={SEED}"])
        hits = {}
        for frame in frames:
            if frame["hit"] not in "01":
                raise RecordError(f"frame {frame['frame']} at {corner} has no decision")
            hits.setdefault(frame["charge_pe"], []).append(int(frame["hit"]))
        for charge in centred:
            probability = sum(hits[charge]) / len(hits[charge])
            rows.append({"corner": corner, "charge_pe": charge, "frames": len(hits[charge]),
                         "hit_probability": probability})
        middle, spread = fit_probability([row for row in rows if row["corner"] == corner])
        summary.append({"corner": corner, "noise_pe": noise_pe, "noiseless_trip_pe": round(trip, 4),
                        "fitted_threshold_pe": round(middle, 4),
                        "fitted_sigma_pe": round(spread, 4)})
        print(f"hit probability {corner}: noise {noise_pe:.4f} pe, 50% at {middle:.4f} pe, "
              f"fitted sigma {spread:.4f} pe", flush=True)
    return rows, summary


def fit_probability(rows):
    """Charge at 50% and the sigma of a normal distribution fitted to the hit probability."""
    charges = np.array([row["charge_pe"] for row in rows])
    probability = np.array([row["hit_probability"] for row in rows])
    if probability[0] > 0.2 or probability[-1] < 0.8:
        raise RecordError("the hit probability does not span the threshold")
    best = None
    for middle in np.linspace(charges[0], charges[-1], 601):
        for spread in np.linspace(0.0005, 0.03, 300):
            expected = 0.5 * (1 + np.vectorize(math.erf)((charges - middle) / (spread * math.sqrt(2))))
            cost = float(((expected - probability) ** 2).sum())
            if best is None or cost < best[0]:
                best = (cost, middle, spread)
    return best[1], best[2]


def held_record(folder):
    """Held peak over 0 to 5 pe in 0.05 pe steps at each corner, with its straight-line fit."""
    rows = []
    summary = []
    for corner in CORNERS:
        frames, _ = model.run_model(folder, parameters(corner), HELD_CHARGES)
        charges = np.array([frame["charge_pe"] for frame in frames])
        amplitude = np.array([frame["amplitude_v"] for frame in frames])
        slope, intercept = np.polyfit(charges, amplitude, 1)
        deviation = amplitude - (slope * charges + intercept)
        inl = 100 * np.abs(deviation).max() / (slope * 5.0)
        for frame, residual in zip(frames, deviation):
            rows.append({"corner": corner, "charge_pe": frame["charge_pe"], "held_peak_v": frame["peak_v"],
                         "held_baseline_v": frame["baseline_v"], "amplitude_v": frame["amplitude_v"],
                         "deviation_mv": round(1e3 * residual, 4)})
        summary.append({"corner": corner, "gain_mv_per_pe": round(1e3 * slope, 2),
                        "intercept_mv": round(1e3 * intercept, 3), "inl_pct": round(inl, 4)})
        print(f"held peak {corner}: {1e3 * slope:.2f} mV/pe, intercept {1e3 * intercept:.3f} mV, "
              f"INL {inl:.4f}%", flush=True)
    return rows, summary


def write(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("records", nargs="*", default=["threshold", "probability", "held"])
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    missed = []

    # Run each record and keep its result, met or not
    if "threshold" in args.records:
        rows = threshold_record(args.folder)
        write(args.folder / "threshold.csv", rows)
        missed += [f"threshold {row['corner']} at {row['programmed_pe']} pe: error {row['error_pe']:+.4f} pe"
                   for row in rows if abs(row["error_pe"]) > THRESHOLD_LIMIT]
    if "probability" in args.records:
        rows, summary = probability_record(args.folder)
        write(args.folder / "hit_probability.csv", rows)
        write(args.folder / "hit_probability_fit.csv", summary)
    if "held" in args.records:
        rows, summary = held_record(args.folder)
        write(args.folder / "held_peak.csv", rows)
        write(args.folder / "held_peak_fit.csv", summary)

    for line in missed:
        print(f"outside 0.08 pe: {line}")
    print(f"records done, {len(missed)} threshold points outside 0.08 pe")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model.BenchError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
