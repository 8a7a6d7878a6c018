"""Main curves of the amplifier as small PNG files, from the sp and drive runs that `make` leaves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, post, sparams

MADE_BY = {"Description": "made by make plots (python3 -m alyribbonamp.plots) from the runs of make"}
RUNS = Path("build/signoff/alyribbonamp.sim.{bench}/spec/{bench}/{corner}")


def small_signal_plot(folder, target, corner):
    freq, s = sparams.read_wrdata(folder / "sp.txt", 2)
    k, _ = sparams.rollett(s)
    figure, gain_axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    gain_axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), label="S21")
    gain_axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 0, 0])), label="S11")
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("dB")
    gain_axis.grid(True, alpha=0.3)
    k_axis = gain_axis.twinx()
    k_axis.semilogy(freq / 1e9, k, color="tab:gray", linestyle="--", label="Rollett K")
    k_axis.set_ylabel("K")
    lines = gain_axis.get_lines() + k_axis.get_lines()
    gain_axis.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=8)
    gain_axis.set_title(f"S-parameters, extracted rc_stage, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, metadata=MADE_BY)
    plt.close(figure)


def drive_plot(folder, target, corner, supplies):
    _, results = post.drive_results(folder, supplies)
    pin = measure.dbm([r["pin"] for r in results])
    pout = measure.dbm([r["pout"] for r in results])
    phase = measure.unwrap_deg([r["phase"] for r in results])
    figure, power_axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    power_axis.plot(pin, pout, marker="o", label="Pout (dBm)")
    power_axis.plot(pin, pout - pin, marker="s", label="gain (dB)")
    power_axis.plot(pin, [100 * r["pae"] for r in results], marker="^", label="PAE (%)")
    power_axis.plot(pin, phase - phase[0], marker="x", label="AM-PM (deg)")
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.grid(True, alpha=0.3)
    power_axis.legend(fontsize=8)
    power_axis.set_title(f"28 GHz drive sweep, extracted rc_stage, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, metadata=MADE_BY)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    corner = argv[0] if argv else "tt"
    supplies = {"tt": {"vdd": 1.2, "vcc": 2.0}}.get(corner)
    if supplies is None:
        print("error: plots are made at tt only", file=sys.stderr)
        return 2
    try:
        small_signal_plot(Path(str(RUNS).format(bench="sp", corner=corner)), "doc/sparams_tt.png", corner)
        drive_plot(Path(str(RUNS).format(bench="drive", corner=corner)), "doc/drive_tt.png", corner, supplies)
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
