#!/usr/bin/env python3
# Plot of one stage's differential noise density with the band of the period-jitter estimate

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZING = Path(__file__).resolve().parent
sys.path.insert(0, str(SIZING.parent))

from whirl import jitter  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Noise density of a jitter-estimate run, with its band.")
    parser.add_argument("run", type=Path, help="folder of a python -m whirl.jitter run")
    parser.add_argument("--lower", type=float, required=True, help="lower band edge (Hz)")
    parser.add_argument("--upper", type=float, required=True, help="upper band edge (Hz)")
    parser.add_argument("--title", default="One stage at its crossing")
    parser.add_argument("--out", type=Path, default=SIZING.parent / "doc" / "jitter_density.png")
    arguments = parser.parse_args()

    try:
        frequency, density = jitter.read_density(arguments.run / jitter.NOISE_FILE,
                                                 jitter.sweep_rows(jitter.SWEEP_START, jitter.SWEEP_STOP,
                                                                   jitter.POINTS_PER_DECADE))
    except jitter.JitterError as error:
        sys.exit(f"jitter_plot: {error}")

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.loglog(frequency, np.sqrt(density) * 1e9, color="black", linewidth=1.2)
    axes.axvspan(arguments.lower, arguments.upper, color="tab:blue", alpha=0.15, label="band of the estimate")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential noise (nV/sqrt(Hz))")
    axes.set_title(arguments.title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
