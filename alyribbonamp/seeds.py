"""Statistics of a trim bench's mismatch samples, read from each run's log."""

import math
import re
import sys
from collections import Counter
from pathlib import Path

from .measure import MeasurementError

FIGURES = ("code", "iq_ma", "stage_replica_ratio", "trim_rail")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_run(log, figures=FIGURES):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in figures:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{log}: {line!r} is not a number") from error
    missing = [name for name in figures if name not in values]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}")
    return values


def corner_of(run):
    """The corner of a run folder: ss_hot_sample_12 and ss_hot_vdd_1.08_sample_3 give their prefix."""
    return run.split("_sample_")[0]


def collect(folder, figures=FIGURES):
    """Samples by corner; the nominal run of each corner (no _sample_ in its name) is left out."""
    runs = {}
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no run logs")
    for log in logs:
        name = log.parent.name
        if "_sample_" in name:
            runs.setdefault(corner_of(name), []).append(read_run(log, figures))
    if not runs:
        raise MeasurementError(f"{folder}: no mismatch samples")
    return runs


def spread(values):
    count = len(values)
    if count < 2:
        raise MeasurementError("a spread needs two samples at least")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def summary(samples):
    codes = Counter(int(round(sample["code"])) for sample in samples)
    lines = [f"samples {len(samples)}, at a rail {sum(int(sample['trim_rail']) for sample in samples)}"]
    lines.append("codes " + " ".join(f"{code}:{codes[code]}" for code in sorted(codes)))
    for name, unit in (("iq_ma", " mA"), ("stage_replica_ratio", "")):
        values = [sample[name] for sample in samples]
        mean, sigma = spread(values)
        lines.append(f"{name} mean {mean:.4f}{unit}, sigma {sigma:.4f}{unit} ({100 * sigma / mean:.2f}%), "
                     f"mean - 3 sigma {mean - 3 * sigma:.4f}, mean + 3 sigma {mean + 3 * sigma:.4f}, "
                     f"least {min(values):.4f}, most {max(values):.4f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m alyribbonamp.seeds RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = collect(argv[0])
        for corner in sorted(runs):
            print(f"## {corner}")
            for line in summary(runs[corner]):
                print(line)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
