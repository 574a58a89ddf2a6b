#!/usr/bin/env python3
# Frequency mismatch at the slow and fast corners, from the osc samples of `make mismatch`

import argparse
import re
import sys
from pathlib import Path

import numpy as np

SIZING = Path(__file__).resolve().parent
ROOT = SIZING.parent

RUN = ROOT / "build" / "mismatch" / "spec" / "osc"
REPORT = ROOT / "doc" / "frequency_mismatch.md"
CORNERS = ("ss", "ff")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LIMIT_PCT = 0.5


class RecordError(Exception):
    pass


def frequency(path):
    """freq_mhz of one sample's post.log."""
    if not path.is_file():
        raise RecordError(f"{path} is missing; run `make mismatch`")
    for line in path.read_text().splitlines():
        found = FIGURE.fullmatch(line.strip())
        if found and found[1] == "freq_mhz":
            return float(found[2])
    raise RecordError(f"{path} has no freq_mhz")


def samples(run, corner, count):
    """Frequencies of the count samples at one corner. signoff numbers them from the seed."""
    pattern = re.compile(rf"{corner}_sample_(\d+)")
    numbers = sorted(int(match[1]) for path in run.glob(f"{corner}_sample_*") if (match := pattern.fullmatch(path.name)))
    if len(numbers) != count:
        raise RecordError(f"{run}: {len(numbers)} samples at {corner}, where {count} are expected")
    return np.array([frequency(run / f"{corner}_sample_{number}" / "post.log") for number in numbers])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--command", required=True)
    arguments = parser.parse_args()

    rows = []
    for corner in CORNERS:
        values = samples(arguments.run, corner, arguments.samples)
        mean = values.mean()
        sigma_pct = values.std(ddof=1) / mean * 100
        verdict = "met" if sigma_pct <= LIMIT_PCT else "not met"
        rows.append(f"| {corner} | {len(values)} | {mean:.4f} | {sigma_pct:.2f} | {values.min():.4f} | {values.max():.4f} | {verdict} |")

    text = f"""# Frequency mismatch at the slow and fast corners

This file is written by `sizing/mismatch_record.py` from the run of `make mismatch`, which is

    {arguments.command}

It runs the osc bench (code 8, untrimmed, each corner's own supply and temperature) on the
extracted blocks, {arguments.samples} mismatch samples a corner with seed {arguments.seed}.

## Design

The gate line of the loads' compensation comes from one diode, one sink and one divider in
whirl_tempco, so their mismatch moves every load's compensating share on a die together. The
share is largest at the fast corner, where the compensation's mismatch shows most. The
project holds the sigma over the mean to {LIMIT_PCT} % at both corners, against the 1 % that the
specification sets at typical.

## Results

Sigma is the sample standard deviation over the mean.

| corner | samples | mean (MHz) | sigma / mean (%) | min (MHz) | max (MHz) | {LIMIT_PCT} % |
|---|---|---|---|---|---|---|
""" + "\n".join(rows) + "\n"
    arguments.report.write_text(text)
    print(f"{arguments.report.relative_to(ROOT) if arguments.report.is_relative_to(ROOT) else arguments.report}: " + ", ".join(
        row.split(" | ")[0].strip("| ") + " " + row.split(" | ")[3] + " %" for row in rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        sys.exit(1)
