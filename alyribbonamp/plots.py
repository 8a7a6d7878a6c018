"""Main curves of the amplifier as small PNG files, from the runs of a signoff run (CI) or signoff sim."""

import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, post, sparams
from .measure import MeasurementError

MADE_BY = {"Description": "made by make plots (python3 -m alyribbonamp.plots) from the runs under {runs}"}
LIMITS = Path("signoff/alyribbonamp.limits.toml")
IQ_WINDOW = (12.88, 15.12)
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def corners(limits=LIMITS):
    """Each corner's name and supplies, in the order of the limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
        return {c["name"]: {"vdd": float(c["vdd"]), "vcc": float(c["params"]["vcc"])} for c in table["corner"]}
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the corners from {limits}: {error}") from error


def _save(figure, target, runs):
    figure.tight_layout()
    figure.savefig(target, metadata={"Description": MADE_BY["Description"].format(runs=runs)})
    plt.close(figure)


# S-PARAMETERS

def small_signal_plot(runs, target, names):
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in names:
        freq, s = sparams.read_wrdata(Path(runs) / "sp" / corner / "sp.txt", 2)
        k, _ = sparams.rollett(s)
        line, = gain_axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), label=f"S21 {corner}")
        gain_axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 0, 0])), color=line.get_color(), linestyle="--")
        k_axis.semilogy(freq / 1e9, k, color=line.get_color(), label=corner)
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("S21 (solid), S11 (dashed) (dB)")
    gain_axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=7)
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    k_axis.set_ylabel("Rollett K")
    k_axis.grid(True, alpha=0.3)
    k_axis.legend(fontsize=7)
    figure.suptitle("S-parameters at the balun ports, extracted rc_stage", fontsize=9)
    _save(figure, target, runs)


# DRIVE

def drive_plot(runs, target, supplies):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.4), dpi=100, sharex=True)
    for corner, corner_supplies in supplies.items():
        _, results = post.drive_results(Path(runs) / "drive" / corner, corner_supplies)
        pin = measure.dbm([r["pin"] for r in results])
        pout = measure.dbm([r["pout"] for r in results])
        phase = measure.unwrap_deg([r["phase"] for r in results])
        axes[0, 0].plot(pin, pout, marker="o", markersize=3, label=corner)
        axes[0, 1].plot(pin, pout - pin, marker="o", markersize=3, label=corner)
        axes[1, 0].plot(pin, [100 * r["pae"] for r in results], marker="o", markersize=3, label=corner)
        axes[1, 1].plot(pin, phase - phase[0], marker="o", markersize=3, label=corner)
    for axis, label in zip(axes.flat, ("Pout (dBm)", "gain (dB)", "PAE (%)", "AM-PM (deg)")):
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("available input power (dBm)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("28 GHz drive sweep, extracted rc_stage", fontsize=9)
    _save(figure, target, runs)


# QUIESCENT CURRENT

def read_trim_runs(folder):
    """iq_pre_ma and iq_ma of each mismatch sample, by corner."""
    samples = {}
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no mismatch samples")
    for log in logs:
        values = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line)
            if match and match.group(1) in ("iq_pre_ma", "iq_ma"):
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise MeasurementError(f"{log}: {line!r} is not a number") from error
        if len(values) != 2:
            raise MeasurementError(f"{log}: no iq_pre_ma or iq_ma")
        corner = log.parent.name.split("_sample_")[0]
        samples.setdefault(corner, []).append((values["iq_pre_ma"], values["iq_ma"]))
    return samples


def iq_plot(runs, target, names):
    samples = read_trim_runs(Path(runs) / "trim")
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for index, corner in enumerate(names):
        if corner not in samples:
            raise MeasurementError(f"no trim samples at {corner}")
        before, after = np.array(samples[corner]).T
        spread = np.linspace(-0.12, 0.12, before.size)
        axis.scatter(index - 0.18 + spread, before, s=8, color="tab:gray", label="before trim (code 16)" if index == 0 else None)
        axis.scatter(index + 0.18 + spread, after, s=8, color="tab:blue", label="after trim" if index == 0 else None)
    for limit in IQ_WINDOW:
        axis.axhline(limit, color="tab:red", linewidth=0.8)
    axis.set_xticks(range(len(names)), names)
    axis.set_ylabel("stage quiescent current (mA)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Iq over the mismatch seeds of the trim bench", fontsize=9)
    _save(figure, target, runs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m alyribbonamp.plots RUNS TARGET_FOLDER", file=sys.stderr)
        return 2
    runs, target = Path(argv[0]), Path(argv[1])
    try:
        supplies = corners()
        small_signal_plot(runs, target / "sparams.png", list(supplies))
        drive_plot(runs, target / "drive.png", supplies)
        iq_plot(runs, target / "iq_trim.png", list(supplies))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
