"""Currents of the stage's devices, coils and x1 network over the drive sweep, for the stage-currents record."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasurementError
from .post import FREQ

SIDES = ("a", "b")

# Stage ports of each side: CE collector, CB emitter and CB collector
PORTS = {"a": ("x1a", "x2a", "outp"), "b": ("x1b", "x2b", "outn")}

# Columns of the stage record after the drive record's, a pair for each quantity, then vbce.
# ce_base is a side's mean CE base voltage, ce_base_top its highest CE base at each time.
STAGE_QUANTITIES = ("ce", "cb", "cb_emitter", "coil", "x1_network", "load",
                    "ce_base", "ce_base_top", "damping_in", "damping_out")
STAGE_VECTORS = tuple(f"{name}_{side}" for name in STAGE_QUANTITIES for side in SIDES) + ("vbce",)
RECORD_VECTORS = post.DRIVE_VECTORS + STAGE_VECTORS

# Currents printed at f0 and 2f0
SPECTRUM = ("ce", "coil", "x1_network", "cb")


# STAGE DEVICES

def _cards(text):
    """The netlist's lines with continuations joined and comments left out."""
    cards = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasurementError("the netlist begins with a continuation line")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def stage_devices(text, subcircuit="rc_stage"):
    """The npn13G2 instances of each side's CE and CB rows, found by the nets they connect, and the CE bases.

    A CE device has its collector on x1 and its emitter on gnd, a CB device its collector on the
    output and its emitter on x2. Replica and dummy devices touch none of those ports.
    """
    roles = {}
    for side in SIDES:
        x1, x2, out = PORTS[side]
        roles[(x1, "gnd")] = ("ce", side)
        roles[(out, x2)] = ("cb", side)
    rf_nets = {net for side in SIDES for net in PORTS[side]}
    found = {(role, side): [] for role in ("ce", "cb", "ce_base") for side in SIDES}

    inside = ended = False
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise MeasurementError(f"{subcircuit} has no .ends before the next .subckt")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            ports = {word.lower() for word in words[2:]}
            missing = (rf_nets | {"gnd"}) - ports
            if missing:
                raise MeasurementError(f"{subcircuit} has no port {', '.join(sorted(missing))}")
            inside = True
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            ended = True
            break
        if not keyword.startswith("x"):
            continue
        terms = [word.lower() for word in words[1:] if "=" not in word]
        if not terms or terms[-1] != "npn13g2":
            continue
        if len(terms) != 5:
            raise MeasurementError(f"{words[0]}: an npn13G2 needs four nets")
        collector, base, emitter, _ = terms[:4]
        role = roles.get((collector, emitter))
        if role:
            found[role].append(keyword)
            if role[0] == "ce":
                # A base on a port has no ballast of its own to measure
                if base in ports:
                    raise MeasurementError(f"{words[0]}: a CE base on the port {base}")
                if base not in found[("ce_base", role[1])]:
                    found[("ce_base", role[1])].append(base)
        elif {collector, emitter} & rf_nets:
            raise MeasurementError(f"{words[0]} joins {collector} and {emitter}, which is no CE or CB device")

    if not inside:
        raise MeasurementError(f"the netlist has no subcircuit {subcircuit}")
    if not ended:
        raise MeasurementError(f"{subcircuit} has no .ends")
    for role in ("ce", "cb"):
        counts = [len(found[(role, side)]) for side in SIDES]
        if min(counts) == 0 or counts[0] != counts[1]:
            raise MeasurementError(f"{role.upper()} devices a side: {counts[0]} and {counts[1]}")
    return found


def device_commands(found, path):
    """ngspice commands that name each side's device currents and CE bases in list variables."""
    lines = []
    for side in SIDES:
        for variable, role, current in (("ce", "ce", "ic"), ("cb", "cb", "ic"), ("cb_emitter", "cb", "ie")):
            vectors = " ".join(f"@q.{path}.{name}.qnpn13g2[{current}]" for name in found[(role, side)])
            lines.append(f"set {variable}_{side}_devices = ( {vectors} )")
        nodes = " ".join(f"v({path}.{net})" for net in found[("ce_base", side)])
        lines.append(f"set ce_base_{side}_nodes = ( {nodes} )")
    return "\n".join(lines) + "\n"


def write_devices(cells, path, target):
    found = stage_devices(_read_text(cells))
    commands = device_commands(found, path)
    part = Path(f"{target}.part")
    part.write_text(commands)
    part.replace(target)


def _read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


# ONE DRIVE POINT

def _peak(time, values, harmonic=1):
    return abs(measure.phasor(time, values, FREQ, harmonic))


def side_point(record, side):
    """One side's currents and voltages over the point's whole cycles."""
    time = record["time"]
    x1, x2, out = PORTS[side]
    phasors = {name: measure.phasor(time, record[f"{name}_{side}"], FREQ) for name in STAGE_QUANTITIES}
    result = {}
    for name in SPECTRUM:
        result[f"{name}_f0"] = abs(phasors[name])
        result[f"{name}_2f0"] = _peak(time, record[f"{name}_{side}"], 2)
    if result["ce_f0"] <= 0:
        raise MeasurementError(f"side {side}: the CE collector current has no fundamental")
    result["ratio"] = result["cb_f0"] / result["ce_f0"]
    # What the devices' [ic] leaves out at x1 (their junction capacitances) plus the x1 wiring, by KCL
    result["x1_rest_f0"] = abs(phasors["coil"] - phasors["x1_network"] - phasors["ce"])
    result["cb_emitter_least"] = measure.least(time, record[f"cb_emitter_{side}"], FREQ)
    result["ce_least"] = measure.least(time, record[f"ce_{side}"], FREQ)
    result["ce_vce_least"] = measure.least(time, record[x1], FREQ)
    result["cb_vce_least"] = measure.least(time, record[out] - record[x2], FREQ)
    result["port_voltage"] = measure.phasor(time, record[out], FREQ)
    result["port_current"] = phasors["load"]
    result["cb"] = phasors["cb"]

    # CE bias under drive
    result["ce_base_dc"] = measure.mean(time, record[f"ce_base_{side}"], FREQ)
    result["vbce_dc"] = measure.mean(time, record["vbce"], FREQ)
    result["ballast_drop"] = result["vbce_dc"] - result["ce_base_dc"]
    result["ce_vbc_largest"] = -measure.least(time, record[x1] - record[f"ce_base_top_{side}"], FREQ)

    # CB bias under drive: the DC base current, emitter less collector, falls where avalanche in the
    # collector junction feeds the base; the largest Vce is what that junction stands
    result["cb_base_dc"] = (measure.mean(time, record[f"cb_emitter_{side}"], FREQ)
                            - measure.mean(time, record[f"cb_{side}"], FREQ))
    result["cb_vce_largest"] = -measure.least(time, record[x2] - record[out], FREQ)
    for name in ("damping_in", "damping_out"):
        result[f"{name}_2f0"] = _peak(time, record[f"{name}_{side}"], 2)
    return result


def stage_point(record):
    """Both sides of one point, the differential impedances and the power into the output network.

    The impedance at the collectors is the load that the CB devices' own current sees, the stage's
    output capacitance included; the impedance at the port is the output network's alone.
    """
    sides = {side: side_point(record, side) for side in SIDES}
    voltage = sides["a"]["port_voltage"] - sides["b"]["port_voltage"]
    collector = -0.5 * (sides["a"]["cb"] - sides["b"]["cb"])
    port = 0.5 * (sides["a"]["port_current"] - sides["b"]["port_current"])
    if collector == 0 or port == 0:
        raise MeasurementError("no differential current leaves the stage")
    power = sum(0.5 * (s["port_voltage"] * np.conj(s["port_current"])).real for s in sides.values())
    return {"sides": sides, "impedance": voltage / collector, "port_impedance": voltage / port,
            "collector_power": power}


# SWEEP

def stage_results(folder, supplies):
    """Each point's drive figures, as the drive bench's post takes them, and its stage figures."""
    points = post.read_points(folder / "drive_points")
    record = post.read_drive_record(folder / "stage_record", RECORD_VECTORS)
    results = []
    for number, part, amplitude in post.sweep_points(record, points):
        drive = post.drive_point(part, amplitude, supplies)
        stage = stage_point(part)
        if stage["collector_power"] <= 0:
            raise MeasurementError(f"point {number}: the collectors deliver no power")
        stage["number"] = number
        stage["efficiency"] = drive["pout"] / stage["collector_power"]
        results.append((drive, stage))
    return results


def compression(results):
    """P1dB, each point's gain compression, the point nearest P1dB in input power and the DC rise to it."""
    pin = measure.dbm([drive["pin"] for drive, _ in results])
    pout = measure.dbm([drive["pout"] for drive, _ in results])
    ip1db, op1db = measure.p1db(pin, pout)
    gain = pout - pin
    # p1db takes the lowest input power as small signal, so that point is the rise's start too.
    first = int(np.argmin(pin))
    nearest = int(np.argmin(np.abs(pin - ip1db)))
    start, end = results[first][0]["stage_ma"], results[nearest][0]["stage_ma"]
    return {"pin": pin, "pout": pout, "compression": gain[first] - gain, "ip1db": ip1db, "op1db": op1db,
            "first": first, "nearest": nearest, "rise_pct": 100 * (end - start) / start}


def vbc_at_op1db(results, summary):
    """The CE's largest Vbc of either side, interpolated at OP1dB in output power."""
    vbc = np.array([max(side["ce_vbc_largest"] for side in stage["sides"].values()) for _, stage in results])
    order = np.argsort(summary["pout"])
    return float(np.interp(summary["op1db"], summary["pout"][order], vbc[order]))


# RECORD

SIDE_COLUMNS = (
    ("ce_f0", "ce f0", 1e3), ("ce_2f0", "ce 2f0", 1e3), ("coil_f0", "coil f0", 1e3),
    ("coil_2f0", "coil 2f0", 1e3), ("x1_network_f0", "x1net f0", 1e3), ("x1_network_2f0", "x1net 2f0", 1e3),
    ("cb_f0", "cb f0", 1e3), ("cb_2f0", "cb 2f0", 1e3), ("ratio", "cb/ce", 1),
    ("x1_rest_f0", "x1 rest", 1e3), ("cb_emitter_least", "cbe min", 1e3), ("ce_least", "ce min", 1e3),
    ("ce_vce_least", "vce_ce min", 1), ("cb_vce_least", "vce_cb min", 1),
)

BIAS_COLUMNS = (
    ("ce_base_dc", "base V", 1), ("vbce_dc", "vbce V", 1), ("ballast_drop", "ballast mV", 1e3),
    ("ce_vbc_largest", "vbc max V", 1), ("x1_network_2f0", "x1net 2f0", 1e3),
    ("damping_in_2f0", "d_in 2f0", 1e3), ("damping_out_2f0", "d_out 2f0", 1e3),
    ("cb_base_dc", "cb ib uA", 1e6), ("cb_vce_largest", "vce_cb max", 1),
)


def _side_rows(results, columns):
    rows = [" ".join(["point", "side"] + [f"{label:>10}" for _, label, _ in columns])]
    for _, stage in results:
        for side in SIDES:
            values = stage["sides"][side]
            cells = [f"{values[key] * scale:>10.3f}" for key, _, scale in columns]
            rows.append(" ".join([f"{stage['number']:>5}", f"{side:>4}"] + cells))
    return rows


def _complex(value):
    sign = "-" if value.imag < 0 else "+"
    return f"{value.real:.1f} {sign} j{abs(value.imag):.1f}"


def table(title, counts, results, summary):
    lines = [
        title,
        f"Per side, summed over the side's {counts['ce']} CE and {counts['cb']} CB devices. Currents in mA:"
        " peak amplitudes at f0 and 2f0, least values over the point's measured cycles. Voltages in V.",
        "ce, cb: collector currents ([ic]). coil: from x2 to x1. x1net: from x1 into the x1 network."
        " cbe: CB emitter current (-[ie]). x1 rest: coil less x1net less ce at f0, the capacitive current at x1"
        " that [ic] leaves out. vce_ce, vce_cb: collector-emitter voltages.",
        "",
    ]
    lines += _side_rows(results, SIDE_COLUMNS)
    lines += [
        "",
        "Per side, the CE bias over the same cycles and the 2f0 currents into the damping networks, in mA."
        " base: mean DC voltage of the side's CE bases. vbce: DC voltage of the ballasts' common end."
        " ballast: vbce less base. vbc max: the largest base-collector voltage of any of the side's CE devices."
        " x1net, d_in, d_out: into the x1 network at x1, into damping_in and damping_out at their ports."
        " cb ib: the side's CB base DC current (emitter less collector), in uA. vce_cb max: the CB's largest"
        " collector-emitter voltage, in V.",
        "",
    ]
    lines += _side_rows(results, BIAS_COLUMNS)
    lines += [
        "",
        "Per point: stage DC current from vccpa, differential impedance at the CB collectors' current and at"
        " the output port, power into the output network at f0 and at the 50 ohm port.",
        "",
        f"{'point':>5} {'pin dBm':>8} {'pout dBm':>8} {'compr dB':>8} {'idc mA':>8} {'z_col ohm':>16}"
        f" {'z_port ohm':>16} {'p_col mW':>9} {'p_50 mW':>9} {'p_50/p_col':>10}",
    ]
    for index, (drive, stage) in enumerate(results):
        lines.append(
            f"{stage['number']:>5} {summary['pin'][index]:>8.2f} {summary['pout'][index]:>8.2f}"
            f" {summary['compression'][index]:>8.2f} {drive['stage_ma']:>8.3f}"
            f" {_complex(stage['impedance']):>16} {_complex(stage['port_impedance']):>16}"
            f" {1e3 * stage['collector_power']:>9.3f} {1e3 * drive['pout']:>9.3f} {stage['efficiency']:>10.3f}")
    first, nearest = results[summary["first"]], results[summary["nearest"]]
    lines += [
        "",
        f"1 dB compression at {summary['ip1db']:.2f} dBm in and {summary['op1db']:.2f} dBm out;"
        f" the nearest drive point is {nearest[1]['number']} ({summary['pin'][summary['nearest']]:.2f} dBm in).",
        f"Stage DC current {first[0]['stage_ma']:.3f} mA at point {first[1]['number']} and"
        f" {nearest[0]['stage_ma']:.3f} mA at point {nearest[1]['number']}: {summary['rise_pct']:+.1f}%.",
        f"Largest CE Vbc of either side at OP1dB, interpolated in output power: {summary['ce_vbc_op1db']:.3f} V.",
        "",
    ]
    return "\n".join(lines)


def record(folder, supplies, title):
    found = stage_devices(_read_text(folder / "cells.spice"))
    counts = {role: len(found[(role, "a")]) for role in ("ce", "cb")}
    results = stage_results(folder, supplies)
    summary = compression(results)
    summary["ce_vbc_op1db"] = vbc_at_op1db(results, summary)
    (folder / "stage_currents").write_text(table(title, counts, results, summary))

    small, nearest = results[summary["first"]][1], results[summary["nearest"]][1]
    post._print("op1db_dbm", summary["op1db"])
    post._print("nearest_point", nearest["number"])
    post._print("idc_rise_pct", summary["rise_pct"])
    for label, stage in (("ss", small), ("nearest", nearest)):
        for side in SIDES:
            post._print(f"ratio_{label}_{side}", stage["sides"][side]["ratio"])
    post._print("efficiency_ss", small["efficiency"])
    post._print("efficiency_nearest", nearest["efficiency"])
    post._print("z_col_r_ohm", nearest["impedance"].real)
    post._print("z_col_x_ohm", nearest["impedance"].imag)
    for label, stage in (("ss", small), ("nearest", nearest)):
        sides = stage["sides"].values()
        post._print(f"ce_base_{label}_v", np.mean([s["ce_base_dc"] for s in sides]))
        post._print(f"ballast_{label}_mv", 1e3 * np.mean([s["ballast_drop"] for s in sides]))
    post._print("vbce_nearest_v", np.mean([s["vbce_dc"] for s in nearest["sides"].values()]))
    post._print("ce_vbc_nearest_v", max(s["ce_vbc_largest"] for s in nearest["sides"].values()))
    post._print("ce_vbc_at_op1db_v", summary["ce_vbc_op1db"])
    # The CB's base current and largest Vce both sides together, at small signal, at the point
    # nearest OP1dB and at the hardest drive
    last = max((stage for _, stage in results), key=lambda stage: stage["number"])
    for label, stage in (("ss", small), ("nearest", nearest), ("last", last)):
        sides = stage["sides"].values()
        post._print(f"cb_ib_{label}_ua", 1e6 * sum(s["cb_base_dc"] for s in sides))
        post._print(f"cb_vce_max_{label}_v", max(s["cb_vce_largest"] for s in sides))


def _title():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set")
    words = [f"STAGE CURRENTS AT {corner}"]
    for key, unit in (("SIGNOFF_VCC", "V vcc"), ("SIGNOFF_VDD", "V vdd"), ("SIGNOFF_TEMP", "C")):
        if os.environ.get(key):
            words.append(f"{os.environ[key]} {unit}")
    return ", ".join(words)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 4 and argv[0] == "devices":
            write_devices(*argv[1:])
        elif argv == ["record"]:
            record(post._folder(), post.supplies_from_environment(), _title())
        else:
            print("usage: python3 -m alyribbonamp.currents {devices CELLS PATH TARGET | record}", file=sys.stderr)
            return 2
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
