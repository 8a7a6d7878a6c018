"""Main curves of the amplifier as small PNG files, from the runs of a signoff run (CI) or signoff sim."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import datasheet, measure, post, seeds, sparams
from .measure import MeasurementError

MADE_BY = {"Description": "made by make plots (python3 -m alyribbonamp.plots) from the runs under {runs}"}


def corners(limits=datasheet.LIMITS):
    """Each corner's name and supplies, in the order of the limits file."""
    table = datasheet.read_limits(limits)
    try:
        return {c["name"]: {"vdd": float(c["vdd"]), "vcc": float(c["params"]["vcc"])} for c in table["corner"]}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"cannot read the corners from {limits}: {error}") from error


def iq_window(limits=datasheet.LIMITS):
    """The bounds of the row iq_trim."""
    rows = [row for row in datasheet.read_limits(limits).get("spec", []) if row.get("name") == "iq_trim"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise MeasurementError(f"{limits}: no row iq_trim with both bounds")
    return rows[0]["min"], rows[0]["max"]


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

def iq_plot(runs, target, names):
    samples = seeds.collect(Path(runs) / "trim", ("iq_pre_ma", "iq_ma"))
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for index, corner in enumerate(names):
        if corner not in samples:
            raise MeasurementError(f"no trim samples at {corner}")
        before = np.array([sample["iq_pre_ma"] for sample in samples[corner]])
        after = np.array([sample["iq_ma"] for sample in samples[corner]])
        spread = np.linspace(-0.12, 0.12, before.size)
        axis.scatter(index - 0.18 + spread, before, s=8, color="tab:gray", label="before trim (code 16)" if index == 0 else None)
        axis.scatter(index + 0.18 + spread, after, s=8, color="tab:blue", label="after trim" if index == 0 else None)
    for limit in iq_window():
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
