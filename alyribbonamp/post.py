"""Figures from the benches' files, printed as 'name = number' for sign-off."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, sparams
from .measure import MeasurementError

FREQ = 28e9
BAND = (1e9, 60e9)
LOAD = 50.0


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def _print(name, value):
    print(f"{name} = {value:.6g}")


# S-PARAMETERS

def small_signal(folder):
    freq, s = sparams.read_wrdata(folder / "sp.txt", 2)
    k, delta = sparams.rollett(s)
    s21 = sparams.at(freq, s[:, 1, 0], FREQ)
    s11 = sparams.at(freq, s[:, 0, 0], FREQ)
    k_min, k_freq = sparams.worst(freq, k, *BAND, min)
    delta_max, delta_freq = sparams.worst(freq, delta, *BAND, max)
    _print("gain_db", 20 * np.log10(abs(s21)))
    _print("s11_db", 20 * np.log10(abs(s11)))
    _print("k_min", k_min)
    _print("k_min_ghz", k_freq / 1e9)
    _print("delta_max", delta_max)
    _print("delta_max_ghz", delta_freq / 1e9)


def common_mode(folder):
    freq, s = sparams.read_wrdata(folder / "cm.txt", 4)
    differential, common = sparams.mixed_mode(freq, s)
    for name, two_port in (("", common), ("dm_", differential)):
        k, delta = sparams.rollett(two_port)
        k_min, k_freq = sparams.worst(freq, k, *BAND, min)
        delta_max, _ = sparams.worst(freq, delta, *BAND, max)
        _print(f"{name}k_min", k_min)
        _print(f"{name}k_min_ghz", k_freq / 1e9)
        _print(f"{name}delta_max", delta_max)


def _band(name, freq, flags):
    """How many points are flagged, and the first and last of them."""
    _print(f"{name}_points", np.count_nonzero(flags))
    if np.any(flags):
        _print(f"{name}_from_ghz", freq[flags][0] / 1e9)
        _print(f"{name}_to_ghz", freq[flags][-1] / 1e9)


def common_mode_band(folder):
    """Where the common-mode two-port's K falls below 1 and which of its ports reflects more than it gets."""
    freq, s = sparams.read_wrdata(folder / "cm.txt", 4)
    _, common = sparams.mixed_mode(freq, s)
    k, delta = sparams.rollett(common)
    s11, s22 = np.abs(common[:, 0, 0]), np.abs(common[:, 1, 1])
    _band("k_below_1", freq, k < 1)
    _band("s11_above_1", freq, s11 > 1)
    _band("s22_above_1", freq, s22 > 1)
    lines = ["# GHz  K  |delta|  |S11|  |S22|, common mode"]
    lines += [f"{point / 1e9:5.1f} {k[index]:9.3f} {delta[index]:7.3f} {s11[index]:7.3f} {s22[index]:7.3f}"
              for index, point in enumerate(freq)]
    (folder / "cm_band_table.txt").write_text("\n".join(lines) + "\n")


# COMMON-MODE LOOP

# Sites of the loop benches, in order from the input to the CB bases, and from the output to them
LOOP_SITES = ("port", "base", "x1", "x2", "b2")
OUTPUT_LOOP_SITES = ("port", "collector", "x2", "b2")
# The bench drives each node with 1 A
LOOP_TEST_CURRENT = 1.0


def read_vectors(path, count):
    """Frequency and count complex vectors from ngspice's wrdata (frequency, real, imag each)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 3 * count or table.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {3 * count} columns of at least two frequencies")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or np.any(table[:, 3::3] != freq[:, None]):
        raise MeasurementError(f"{path}: the frequency columns do not agree or do not increase")
    return freq, table[:, 1::3] + 1j * table[:, 2::3]


def split_impedance(voltage, outward, injected=LOOP_TEST_CURRENT):
    """Impedances at a node driven by a test current.

    outward is the current that leaves the node through one branch. Returns the node's own
    impedance, the impedance looking into the node's other side (the devices) and the one looking
    into that branch.
    """
    voltage = np.asarray(voltage, dtype=complex)
    outward = np.asarray(outward, dtype=complex)
    return voltage / injected, voltage / (injected - outward), voltage / outward


def loop_site(path):
    """Both sides' impedances at one site, averaged, after checking that the sides agree."""
    freq, vectors = read_vectors(path, 4)
    sides = [split_impedance(vectors[:, side], vectors[:, 2 + side]) for side in (0, 1)]
    for first, second in zip(*sides):
        if np.any(np.abs(first - second) > 0.05 * np.abs(first) + 1e-3):
            raise MeasurementError(f"{path}: the two sides differ by more than 5%, so the drive is not common mode")
    node, device, branch = (0.5 * (first + second) for first, second in zip(*sides))
    return freq, node, device, branch


def cm_loop(folder, sites=LOOP_SITES, prefix="cm_loop"):
    lines = ["# site  GHz  node (ohm)  device side (ohm)  branch side (ohm), a side, common mode"]
    width = max(len(site) for site in sites) + 1
    for site in sites:
        freq, node, device, branch = loop_site(folder / f"{prefix}_{site}.txt")
        least, least_freq = sparams.worst(freq, device.real, freq[0], freq[-1], min)
        _print(f"{site}_re_min_ohm", least)
        _print(f"{site}_re_min_ghz", least_freq / 1e9)
        for index, point in enumerate(freq):
            values = "  ".join(f"{z.real:8.2f} {z.imag:+8.2f}j" for z in (node[index], device[index], branch[index]))
            lines.append(f"{site:{width}s} {point / 1e9:5.1f}  {values}")
    (folder / f"{prefix}_table.txt").write_text("\n".join(lines) + "\n")


# DRIVE SWEEP

# Columns of the drive record: wrdata writes a time column before every vector.
DRIVE_VECTORS = ("rfout", "i_vccpa", "i_vcc", "i_vdd", "x1a", "x1b", "outp", "outn", "x2a", "x2b")


def read_drive_record(path, vectors=DRIVE_VECTORS):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(vectors) or table.shape[0] < 16:
        raise MeasurementError(f"{path}: expected {2 * len(vectors)} columns and a whole record")
    record = {"time": table[:, 0]}
    for index, name in enumerate(vectors):
        record[name] = table[:, 2 * index + 1]
    return record


def read_points(path):
    try:
        table = np.loadtxt(path, ndmin=2, comments="#")
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 5 or table.shape[0] < 3:
        raise MeasurementError(f"{path}: expected rows of point, input power, source amplitude, start and stop")
    return table


def window(record, start, stop):
    """The samples of one sweep point, from a cycle before its start to its stop."""
    time = record["time"]
    # The deck prints its times to six digits, so allow a little beyond the stop.
    keep = (time >= start - 1 / FREQ) & (time <= stop + 1e-3 / FREQ)
    if np.count_nonzero(keep) < 16 or time[keep][-1] < stop - 1e-2 / FREQ:
        raise MeasurementError(f"the record does not cover {start:g} s to {stop:g} s")
    return {name: values[keep] for name, values in record.items()}


def tone(record, source_amplitude):
    """Output phasor, available input power, output phase and the stage current over each half.

    The halves are the first and second half of the point's measured cycles, so their difference is
    the bias drift under drive.
    """
    time = record["time"]
    out = measure.phasor(time, record["rfout"], FREQ)
    pin = measure.available_power(source_amplitude, LOAD)
    # The source is sin(w t), whose phasor is -j: the output's phase is taken against it.
    phase = np.degrees(np.angle(out / -1j))
    # ngspice gives a source's current flowing into its positive node, so a supply's is negative.
    start, stop = measure.whole_cycles(time, FREQ)
    middle = time >= 0.5 * (start + stop)
    early = -measure.mean(time[~middle], record["i_vccpa"][~middle], FREQ)
    late = -measure.mean(time[middle], record["i_vccpa"][middle], FREQ)
    return out, pin, phase, early, late


def sweep_points(record, points):
    """Each point's number, samples and source amplitude, the amplitude checked against the plan."""
    for number, pin_dbm, amplitude, start, stop in points:
        if abs(measure.dbm(measure.available_power(amplitude, LOAD)) - pin_dbm) > 0.01:
            raise MeasurementError(f"point {int(number)}: the source amplitude does not give {pin_dbm} dBm")
        yield int(number), window(record, start, stop), amplitude


def drive_point(record, source_amplitude, supplies, load=LOAD):
    time = record["time"]
    out, pin, phase, early, late = tone(record, source_amplitude)
    pout = measure.load_power(out, load)
    stage_current = -measure.mean(time, record["i_vccpa"], FREQ)
    total_dc = (supplies["vcc"] * (stage_current - measure.mean(time, record["i_vcc"], FREQ))
                - supplies["vdd"] * measure.mean(time, record["i_vdd"], FREQ))
    upper_vce_least = min(np.min(record["outp"] - record["x2a"]), np.min(record["outn"] - record["x2b"]))
    return {
        "pout": pout, "pin": pin, "phase": phase, "stage_ma": 1e3 * stage_current,
        "pae": measure.pae(pout, pin, supplies["vcc"] * stage_current),
        "pae_total": measure.pae(pout, pin, total_dc),
        "upper_vce_least": upper_vce_least, "drift_pct": 100 * (late - early) / stage_current,
    }


def drive_results(folder, supplies, load=LOAD):
    """The drive record and each sweep point's measurements."""
    points = read_points(folder / "drive_points")
    record = read_drive_record(folder / "drive_record")
    results = [drive_point(part, amplitude, supplies, load) for _, part, amplitude in sweep_points(record, points)]
    return record, results


def drive(folder, supplies, load=LOAD):
    record, results = drive_results(folder, supplies, load)
    pin_dbm = measure.dbm([r["pin"] for r in results])
    pout_dbm = measure.dbm([r["pout"] for r in results])
    phase = [r["phase"] for r in results]
    _, op1db = measure.p1db(pin_dbm, pout_dbm)
    for index, result in enumerate(results):
        _print(f"pout_p{index}_dbm", pout_dbm[index])
        _print(f"idc_p{index}_ma", result["stage_ma"])
        _print(f"upper_vce_least_p{index}_v", result["upper_vce_least"])
        _print(f"drift_p{index}_pct", result["drift_pct"])
    _print("gain_ss_db", pout_dbm[0] - pin_dbm[0])
    _print("op1db_dbm", op1db)
    _print("pae_peak_pct", 100 * max(r["pae"] for r in results))
    _print("pae_total_pct", 100 * max(r["pae_total"] for r in results))
    _print("ampm_deg", measure.ampm(pin_dbm, pout_dbm, phase, op1db - 3.0))
    # The peak counts over the whole record, the settling between points too.
    _print("vce_peak_v", max(np.max(record["x1a"]), np.max(record["x1b"])))
    _print("collector_peak_v", max(np.max(record["outp"]), np.max(record["outn"])))
    upper_vce = [r["upper_vce_least"] for r in results]
    _print("upper_vce_at_op1db_v", float(np.interp(op1db, pout_dbm, upper_vce)))


def load_pull(folder, supplies):
    """The drive figures into the load-pull bench's ideal load, whose resistance the deck writes."""
    try:
        resistance = float((folder / "load_resistance").read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the load's resistance: {error}") from error
    if not resistance > 0:
        raise MeasurementError(f"the load's resistance is {resistance} ohm")
    _print("load_resistance_ohm", resistance)
    drive(folder, supplies, resistance)


# MODEL SWEEP

MODEL_VECTORS = ("rfout", "i_vccpa")


def read_ac_gain(path, freq=FREQ):
    """S21 at freq from a wrdata of v(rfout) in an AC run with 1 V behind 50 ohm and a 50 ohm load."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape != (1, 3) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: expected one row of frequency, real and imaginary part")
    if abs(table[0, 0] - freq) > 1e-6 * freq:
        raise MeasurementError(f"{path}: the AC run is not at {freq:g} Hz")
    return 2 * complex(table[0, 1], table[0, 2])


def model_sweep(folder):
    """Input power, output power and phase of each point of the model bench's drive sweep.

    The phase is the output's against the source's sin(w t), the same reference as S21's in the AC
    run. The drift is the stage current's change from the first half of the measured cycles to the
    second, in percent.
    """
    points = read_points(folder / "model_points")
    record = read_drive_record(folder / "model_record", MODEL_VECTORS)
    pin, pout, phase, drift = [], [], [], []
    for _, part, amplitude in sweep_points(record, points):
        out, power, point_phase, early, late = tone(part, amplitude)
        pin.append(measure.dbm(power))
        pout.append(measure.dbm(measure.load_power(out, LOAD)))
        phase.append(point_phase)
        drift.append(100 * (late - early) / early)
    return {"pin_dbm": np.array(pin), "pout_dbm": np.array(pout),
            "phase_deg": measure.unwrap_deg(phase), "drift_pct": np.array(drift)}


def model_files(folder):
    """The model bench's drive sweep and its S21 at 28 GHz."""
    return model_sweep(folder), read_ac_gain(folder / "model_ac.txt")


def supplies_from_environment():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vcc": float(os.environ["SIGNOFF_VCC"])}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the corner's supplies are not in the environment: {error}") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"sp": small_signal, "cm": common_mode, "cm_loop": cm_loop,
               "cm_loop_out": lambda folder: cm_loop(folder, OUTPUT_LOOP_SITES, "cm_loop_out"), "cm_band": common_mode_band,
               "drive": lambda folder: drive(folder, supplies_from_environment()),
               "load_pull": lambda folder: load_pull(folder, supplies_from_environment())}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m alyribbonamp.post {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
