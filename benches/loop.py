#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

BREAK = "vloopbreak"
INJECT = "iloopinject"
LOAD_NODE = "loopgate"
SWEEP = "dec 20 10 100g"


class LoopError(Exception):
    pass


# PROBE

def insert_break(netlist, subckt, device, terminal):
    """The netlist with one terminal of a device inside subckt moved to a new node.

    A 0 V source joins the new node (the loop's load side) to the old one (its driver side), and a
    current source of 0 A feeds the old node, so the operating point is that of the netlist given.
    The terminal must be one that takes the loop's signal in (a gate or a base): with the two sides
    swapped, the return ratio below comes out wrong.
    """
    lines = netlist.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"{device} found {len(found)} times in subcircuit {subckt}")

    index = found[0]
    words = lines[index].split()
    if terminal < 1 or terminal >= len(words) or "=" in words[terminal]:
        raise LoopError(f"{device} has no terminal {terminal}")
    driver = words[terminal]
    if driver.lower() in ("0", "gnd"):
        raise LoopError(f"{device} terminal {terminal} is ground")
    words[terminal] = LOAD_NODE
    probe = [
        " ".join(words),
        f"{BREAK} {LOAD_NODE} {driver} dc 0 ac 0",
        f"{INJECT} 0 {driver} dc 0 ac 0",
    ]
    return "\n".join(lines[:index] + probe + lines[index + 1:]) + "\n", driver


def control(instance, driver):
    """Two AC runs on one operating point: voltage injected through the break, then current into it."""
    node = f"{instance}.{driver}"
    load = f"{instance}.{LOAD_NODE}"
    source = f"v.{instance}.{BREAK}"
    current = f"i.{instance}.{INJECT}"
    return f""".control
alter @{source}[acmag] = 1
alter @{current}[acmag] = 0
ac {SWEEP}
wrdata loop_voltage.txt v({node}) v({load})
alter @{source}[acmag] = 0
alter @{current}[acmag] = 1
ac {SWEEP}
wrdata loop_current.txt {source}#branch
quit
.endc
"""


# RETURN RATIO

def read_complex(path, count):
    """Frequency and count complex vectors from an ngspice wrdata file of an AC run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 3 * count or table.shape[0] < 20:
        raise LoopError(f"{path}: expected {3 * count} columns and a whole sweep")
    freq = table[:, 0]
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return freq, vectors


def return_ratio(v_driver, v_load, i_break):
    """Loop gain T (positive at DC for negative feedback) by Tian's two injections.

    v_driver and v_load are the two sides of the break with 1 V injected between them. i_break is
    the break source's branch current (ngspice sign, into its load-side terminal) with 1 A injected
    into the driver side. Middlebrook's Tv = -v_driver/v_load and Ti = i_driver/i_load combine as
    T = (Tv Ti - 1)/(Tv + Ti + 2), written here without dividing by i_load, which is near zero
    when the load side is a gate.
    """
    tv = -v_driver / v_load
    i_load = -i_break
    i_driver = 1.0 - i_load
    return (tv * i_driver - i_load) / (tv * i_load + i_driver + 2.0 * i_load)


def margins(freq, loop):
    """Low-frequency gain and phase, and the unity-gain frequency and phase margin of the worst crossing.

    A loop whose gain is negative at low frequency is positive feedback there. Its phase is then
    counted from -180 deg, so its margin comes out at or below zero.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop) or np.any(np.diff(freq) <= 0):
        raise LoopError("the sweep must rise in frequency and match the loop gain")
    if not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain is not finite")
    gain = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if loop[0].real > 0:
        phase -= 360.0 * np.round(phase[0] / 360.0)
    else:
        phase -= 360.0 * np.ceil(phase[0] / 360.0)
    if gain[0] <= 1.0:
        raise LoopError("the loop gain is below 1 at the lowest frequency")
    if gain[-1] >= 1.0:
        raise LoopError("the loop gain does not fall below 1 within the sweep")

    crossings = []
    for k in np.nonzero((gain[:-1] >= 1.0) != (gain[1:] >= 1.0))[0]:
        share = -np.log(gain[k]) / np.log(gain[k + 1] / gain[k])
        unity = np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k]))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((margin, unity))
    margin, unity = min(crossings)
    return {
        "loop_gain_db": 20.0 * np.log10(gain[0]),
        "loop_phase_lf_deg": phase[0],
        "unity_mhz": unity / 1e6,
        "pm_deg": margin,
        "crossings": len(crossings),
    }


# RUN

def simulate(deck, folder):
    """Run one deck in folder and return the loop gain from its two wrdata files."""
    folder = Path(folder)
    for name in ("loop_voltage.txt", "loop_current.txt"):
        (folder / name).unlink(missing_ok=True)
    path = folder / "loop.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise LoopError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    freq, (v_driver, v_load) = read_complex(folder / "loop_voltage.txt", 2)
    freq_current, (i_break,) = read_complex(folder / "loop_current.txt", 1)
    if len(freq) != len(freq_current) or not np.allclose(freq, freq_current):
        raise LoopError("the two injections were swept over different frequencies")
    return freq, return_ratio(v_driver, v_load, i_break)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        probed, driver = insert_break(netlist.read_text(), "bias_dac", "xmfollow", 2)
        (folder / "loop_cells.spice").write_text(probed)
        deck = (
            "bias_dac follower loop gain\n"
            f".include {header}\n"
            f".include {folder / 'loop_cells.spice'}\n"
            f".include {ROOT / 'benches' / 'loop.inc'}\n"
            f".include {ROOT / 'benches' / 'vbce_load.inc'}\n"
            + control("xdac", driver)
            + ".end\n"
        )
        freq, loop = simulate(deck, folder)
        figures = margins(freq, loop)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
