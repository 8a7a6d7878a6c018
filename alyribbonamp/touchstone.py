"""Touchstone files of the sp bench's runs, for an integrator's own simulator."""

import sys
from pathlib import Path

import skrf

from . import datasheet, sparams
from .measure import MeasurementError


def network(path, name):
    freq, s = sparams.read_wrdata(path, 2)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50.0, name=name)


def write(runs, target, corners=None):
    """One .s2p a corner from runs/CORNER/sp.txt; every corner of the limits file must be there."""
    corners = datasheet.read_rows()[0] if corners is None else corners
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        name = f"alyribbonamp_{corner}"
        two_port = network(Path(runs) / corner / "sp.txt", name)
        two_port.comments = f"alyribbonamp balun port to balun port, 50 ohm, corner {corner}, rc_stage extracted (capacitance only)"
        two_port.write_touchstone(filename=name, dir=str(target), form="ri")
        written.append(target / f"{name}.s2p")
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m alyribbonamp.touchstone RUNS TARGET", file=sys.stderr)
        return 2
    try:
        for path in write(*argv):
            print(f"wrote {path}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
