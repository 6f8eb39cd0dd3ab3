#!/usr/bin/env python3
"""Frames plot

Generates doc/frames_tt.png, the committed plot of the README, from a typical run of the frames testbench
(make plots). The main job, make demo, writes its own copy under build/ instead.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("SH", "peak hold", "AZ hold", "HIT", "PROBE", "strobe")
CHARGES = (2, 0, 0.15, 0.45, 1, 5, 0, 0.2, 0.6)


def read(path):
    """Columns of a wrdata file: time and value pairs, one pair a vector."""
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    if not rows or len(rows[0]) != 2 * len(COLUMNS):
        raise ValueError(f"{path} does not hold the {len(COLUMNS)} vectors of the frames testbench")
    time = [row[0] * 1e6 for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(COLUMNS)}


def main(folder, output, views):
    # Find the typical run of the frames testbench
    found = sorted(Path(folder).glob("**/frames/tt/frames.dat"))
    if not found:
        print(f"no frames.dat of a typical run under {folder}", file=sys.stderr)
        return 1
    time, traces = read(found[-1])
    print(f"plotting {found[-1]}")

    # Draw the shaper and holds above the decisions
    figure, (analog, logic) = plt.subplots(2, 1, sharex=True, figsize=(9, 5.5), height_ratios=(3, 1))
    analog.plot(time, traces["SH"], label="shaper output SH", linewidth=0.9)
    analog.plot(time, traces["peak hold"], label="peak hold", linewidth=0.9)
    analog.plot(time, traces["AZ hold"], label="AZ hold (baseline + threshold)", linewidth=0.9)
    analog.plot(time, traces["PROBE"], label="PROBE", linewidth=0.7, linestyle=":")
    analog.set_ylabel("V")
    analog.set_ylim(-0.05, 2.3)
    analog.legend(loc="upper right", fontsize=8)
    for frame, charge in enumerate(CHARGES):
        analog.annotate(f"{charge} pe" + (" (TEST)" if frame == 0 else ""), (0.55 + 4 * frame, 2.1), fontsize=8)
    logic.plot(time, traces["strobe"], label="cmp_strobe", linewidth=0.9)
    logic.plot(time, traces["HIT"], label="HIT", linewidth=1.2)
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Knitag frames at tt, 0.3 pe threshold ({views}, frames testbench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_frames.py RUN_FOLDER OUTPUT_PNG VIEWS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
