#!/usr/bin/env python3
"""Plot VOUT - VIN of a wake-up run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_wakeup.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    runs = sorted(Path(argv[1]).rglob("wakeup.txt"))
    if not runs:
        print(f"plot_wakeup: no wakeup.txt under {argv[1]}", file=sys.stderr)
        return 1

    # Read the first run found
    print(f"plot_wakeup: reading {runs[0]}")
    wave = measure.read_table(runs[0], measure.WAKEUP_NAMES)
    figures = measure.wakeup_figures(wave)
    time_ms = wave["time"] * 1e3
    error_uv = (wave["vout"] - wave["vin"]) * 1e6

    # Draw the error with the 50 uV band
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_ms, error_uv, linewidth=0.8)
    axis.axhline(50, color="grey", linestyle="--", linewidth=0.7)
    axis.axhline(-50, color="grey", linestyle="--", linewidth=0.7)
    axis.set_ylim(-1000, 1000)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("VOUT - VIN (uV)")
    axis.set_title(f"Wake-up at tt: offset {figures['offset_uv']:.1f} uV, settled after {figures['wakeup_us']:.0f} us")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_wakeup: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
