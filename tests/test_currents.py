import shutil
from pathlib import Path

import numpy as np
import pytest

from alyribbonamp import currents, measure, post
from alyribbonamp.measure import MeasurementError

FREQ = 28e9
SUPPLIES = {"vdd": 1.2, "vcc": 2.0}
CASES = Path(__file__).resolve().parent / "cases"
SIGN = {"a": 1.0, "b": -1.0}


def phasor_wave(omega_t, value):
    return np.real(value * np.exp(1j * omega_t))


def stage_sweep(folder, cb_scale=(2.0, 2.0), emitter_swing=(6e-3, 6e-3), z_col=150 - 20j, z_port=120 + 70j):
    """A stage record of eight points, 4 settling and 20 measured cycles each, and its known figures.

    Each side carries 7 mA of bias. The CE fundamental is 1 mA times the point's drive, the CB's is
    cb_scale times that, and the output voltages follow from the CB current through z_col. The CE
    bases swing against x1, so the largest Vbc is at the trough of x1.
    """
    pin = -4.0 + np.array([-20, -6, -4.5, -3, -1.5, 0, 1.5, 3])
    pout = pin + 14.0 - np.clip((pin + 8.0) / 4.0, 0, None)
    drive = np.array([0.1, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1])

    per_point = 24 / FREQ
    time = np.linspace(0, 8 * per_point, 8 * 24 * 64 + 1)
    omega_t = 2 * np.pi * FREQ * time
    # A point's level holds up to and including its stop, where the deck's next ramp starts
    point = np.clip(np.ceil(time / per_point).astype(int) - 1, 0, 7)
    level = drive[point]

    columns, known = {}, {"sides": {}}
    port_voltage, port_current, cb_phasor = {}, {}, {}
    for index, side in enumerate(currents.SIDES):
        sign = SIGN[side]
        ce = sign * 1e-3
        cb = sign * cb_scale[index] * 1e-3 * np.exp(0.2j)
        coil = sign * 2.5e-3 * np.exp(-0.4j)
        x1_network = sign * 1.8e-3 * np.exp(1.0j)
        cb_phasor[side] = cb
        columns[f"ce_{side}"] = 7e-3 + level * phasor_wave(omega_t, ce) + 0.2e-3 * np.cos(2 * omega_t + 0.3)
        columns[f"cb_{side}"] = 7e-3 + level * phasor_wave(omega_t, cb) + 0.1e-3 * np.cos(2 * omega_t)
        columns[f"coil_{side}"] = 7e-3 + level * phasor_wave(omega_t, coil)
        columns[f"x1_network_{side}"] = level * phasor_wave(omega_t, x1_network) + 0.5e-3 * np.cos(2 * omega_t)
        columns[f"cb_emitter_{side}"] = 7e-3 + 25e-6 * (1 + index) - emitter_swing[index] * np.cos(omega_t)
        columns[f"x1{side}"] = 0.75 + (0.1 + 0.05 * index) * np.cos(omega_t)
        columns[f"x2{side}"] = 0.75 + 0.02 * np.cos(omega_t)
        base = 0.915 - 0.01 * index
        columns[f"ce_base_{side}"] = base - 0.05 * level * np.cos(omega_t)
        columns[f"ce_base_top_{side}"] = columns[f"ce_base_{side}"] + 3e-3
        columns[f"damping_in_{side}"] = (level * phasor_wave(omega_t, sign * 0.8e-3)
                                         + 0.3e-3 * (1 + index) * np.cos(2 * omega_t + 0.5))
        columns[f"damping_out_{side}"] = (level * phasor_wave(omega_t, sign * 2e-3j)
                                          + 0.4e-3 * (1 + index) * np.cos(2 * omega_t - 1.0))
        known["sides"][side] = {
            "ce_f0": 1e-3, "ce_2f0": 0.2e-3, "cb_f0": cb_scale[index] * 1e-3, "cb_2f0": 0.1e-3,
            "coil_f0": 2.5e-3, "coil_2f0": 0.0, "x1_network_f0": 1.8e-3, "x1_network_2f0": 0.5e-3,
            "ratio": cb_scale[index], "x1_rest_f0": abs(coil - x1_network - ce),
            "cb_emitter_least": 7e-3 + 25e-6 * (1 + index) - emitter_swing[index],
            "ce_vce_least": 0.65 - 0.05 * index, "cb_base_dc": 25e-6 * (1 + index),
            "ce_base_dc": base, "vbce_dc": 0.93, "ballast_drop": 0.93 - base,
            "ce_vbc_largest": base + 3e-3 - 0.75 + 0.1 + 0.05 * index,
            "damping_in_2f0": 0.3e-3 * (1 + index), "damping_out_2f0": 0.4e-3 * (1 + index),
        }

    # Output ports from the differential current out of the CB collectors
    differential = -0.5 * (cb_phasor["a"] - cb_phasor["b"])
    for side, out in (("a", "outp"), ("b", "outn")):
        port_voltage[side] = SIGN[side] * 0.5 * z_col * differential
        port_current[side] = port_voltage[side] / (0.5 * z_port)
        columns[out] = 2.0 + level * phasor_wave(omega_t, port_voltage[side])
        columns[f"load_{side}"] = -7e-3 + level * phasor_wave(omega_t, port_current[side])
    power = sum(0.5 * (port_voltage[s] * np.conj(port_current[s])).real for s in currents.SIDES)
    for side in currents.SIDES:
        known["sides"][side]["port_voltage"] = port_voltage[side]

    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pout[point] / 10))
    columns["rfout"] = amplitude * np.sin(omega_t)
    columns["i_vccpa"] = np.full_like(time, -14e-3) - 0.5e-3 * level
    columns["i_vcc"] = np.full_like(time, -1e-3)
    columns["i_vdd"] = np.full_like(time, -8e-3)
    columns["vbce"] = 0.93 + 2e-3 * np.cos(2 * omega_t)

    table = np.column_stack([part for name in currents.RECORD_VECTORS for part in (time, columns[name])])
    np.savetxt(folder / "stage_record", table)
    rows = [(index, p, np.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)), (index * 24 + 4) / FREQ, (index + 1) * 24 / FREQ)
            for index, p in enumerate(pin)]
    np.savetxt(folder / "drive_points", np.array(rows), header="point pin_dbm vsource_v start_s stop_s")
    shutil.copy(CASES / "stage_cells.spice", folder / "cells.spice")

    known["drive"] = drive
    known["pout_w"] = 1e-3 * 10 ** (pout / 10)
    known["collector_power"] = power * drive ** 2
    known["z_col"], known["z_port"] = z_col, z_port
    return known


# STAGE DEVICES

def test_devices_found_by_their_nets():
    found = currents.stage_devices((CASES / "stage_cells.spice").read_text())
    assert found == {("ce", "a"): ["x4", "x9"], ("ce", "b"): ["x7", "x11"],
                     ("cb", "a"): ["x3"], ("cb", "b"): ["x5"],
                     ("ce_base", "a"): ["net_b1", "net_b2"], ("ce_base", "b"): ["net_b4", "net_b3"]}


def test_device_commands_name_each_current():
    found = currents.stage_devices((CASES / "stage_cells.spice").read_text())
    commands = currents.device_commands(found, "xdut.xcore.xstage").splitlines()
    assert ("set ce_a_devices = ( @q.xdut.xcore.xstage.x4.qnpn13g2[ic] @q.xdut.xcore.xstage.x9.qnpn13g2[ic] )"
            in commands)
    assert "set cb_b_devices = ( @q.xdut.xcore.xstage.x5.qnpn13g2[ic] )" in commands
    assert "set cb_emitter_a_devices = ( @q.xdut.xcore.xstage.x3.qnpn13g2[ie] )" in commands
    assert "set ce_base_b_nodes = ( v(xdut.xcore.xstage.net_b4) v(xdut.xcore.xstage.net_b3) )" in commands
    assert len(commands) == 8


@pytest.mark.parametrize("old, new", [
    (".subckt rc_stage", ".subckt other_stage"),
    (".ends rc_stage", "* no end"),
    ("X11 x1b net_b3 gnd gnd npn13g2 nx=1", "X11 rep net_b3 gnd gnd npn13g2 nx=1"),
    ("X5 outn b2b x2b", "X5 outn b2b gnd"),
    ("X3 outp b2a x2a gnd npn13g2 nx=1", "X3 outp b2a x2a npn13g2 nx=1"),
    ("+ gnd\n", "\n"),
    ("X9 x1a net_b2 gnd", "X9 x1a inp gnd"),
])
def test_garbled_netlists_fail(old, new):
    text = (CASES / "stage_cells.spice").read_text()
    assert old in text
    with pytest.raises(MeasurementError):
        currents.stage_devices(text.replace(old, new, 1))


def test_device_list_is_not_written_from_a_missing_netlist(tmp_path, capsys):
    target = tmp_path / "stage_devices.spice.rc"
    assert currents.main(["devices", str(tmp_path / "cells.spice"), "xdut.xcore.xstage", str(target)]) == 1
    assert not target.exists()
    assert currents.main(["devices", str(CASES / "stage_cells.spice"), "xdut.xcore.xstage", str(target)]) == 0
    assert target.read_text().count("set ") == 8


# SWEEP

def check_side(found, expected, point):
    for key in ("ce_f0", "cb_f0", "coil_f0", "x1_network_f0", "x1_rest_f0"):
        assert found[key] == pytest.approx(expected[key] * point, rel=2e-3), key
    for key in ("ce_2f0", "cb_2f0", "x1_network_2f0"):
        assert found[key] == pytest.approx(expected[key], rel=5e-3), key
    assert found["coil_2f0"] < 1e-6
    assert found["ratio"] == pytest.approx(expected["ratio"], rel=2e-3)
    assert found["cb_emitter_least"] == pytest.approx(expected["cb_emitter_least"], abs=2e-5)
    assert found["ce_vce_least"] == pytest.approx(expected["ce_vce_least"], abs=1e-3)
    # outp - x2a is 1.25 V plus the difference of two tones
    cb_vce_least = 1.25 - abs(point * expected["port_voltage"] - 0.02)
    assert found["cb_vce_least"] == pytest.approx(cb_vce_least, abs=1e-3)
    assert found["cb_vce_largest"] == pytest.approx(1.25 + abs(point * expected["port_voltage"] - 0.02), abs=1e-3)
    # 25 uA on side a and 50 uA on side b: a swapped side or a sign lost shows
    assert found["cb_base_dc"] == pytest.approx(expected["cb_base_dc"], abs=2e-7)
    for key in ("ce_base_dc", "vbce_dc", "ballast_drop"):
        assert found[key] == pytest.approx(expected[key], abs=2e-4), key
    assert found["ce_vbc_largest"] == pytest.approx(expected["ce_vbc_largest"] + 0.05 * point, abs=2e-4)
    for key in ("damping_in_2f0", "damping_out_2f0"):
        assert found[key] == pytest.approx(expected[key], rel=5e-3), key


@pytest.mark.parametrize("cb_scale", [(2.0, 1.5), (1.5, 2.0)])
def test_side_figures(tmp_path, cb_scale):
    known = stage_sweep(tmp_path, cb_scale=cb_scale, emitter_swing=(6e-3, 5e-3))
    results = currents.stage_results(tmp_path, SUPPLIES)
    assert len(results) == 8
    for index, (_, stage) in enumerate(results):
        for side in currents.SIDES:
            check_side(stage["sides"][side], known["sides"][side], known["drive"][index])


@pytest.mark.parametrize("emitter_swing", [(6.5e-3, 5e-3), (5e-3, 6.5e-3)])
def test_least_emitter_current_either_side(tmp_path, emitter_swing):
    stage_sweep(tmp_path, emitter_swing=emitter_swing)
    _, stage = currents.stage_results(tmp_path, SUPPLIES)[3]
    assert stage["sides"]["a"]["cb_emitter_least"] == pytest.approx(7e-3 + 25e-6 - emitter_swing[0], abs=2e-5)
    assert stage["sides"]["b"]["cb_emitter_least"] == pytest.approx(7e-3 + 50e-6 - emitter_swing[1], abs=2e-5)


def test_impedances_power_and_efficiency(tmp_path):
    known = stage_sweep(tmp_path)
    results = currents.stage_results(tmp_path, SUPPLIES)
    for index, (drive, stage) in enumerate(results):
        assert stage["impedance"] == pytest.approx(known["z_col"], rel=2e-3)
        assert stage["port_impedance"] == pytest.approx(known["z_port"], rel=2e-3)
        assert stage["collector_power"] == pytest.approx(known["collector_power"][index], rel=3e-3)
        assert drive["pout"] == pytest.approx(known["pout_w"][index], rel=3e-3)
        assert stage["efficiency"] == pytest.approx(known["pout_w"][index] / known["collector_power"][index],
                                                    rel=5e-3)


def test_collector_impedance_follows_the_cb_current(tmp_path):
    # A load whose resistance is negative would mean that a sign is lost on the way
    known = stage_sweep(tmp_path, z_col=90 + 40j)
    _, stage = currents.stage_results(tmp_path, SUPPLIES)[0]
    assert stage["impedance"] == pytest.approx(known["z_col"], rel=2e-3)


def test_ce_bias_figures_keep_their_sign_and_scale(tmp_path):
    # The sides differ by 10 mV of base and by a factor of 2 at 2f0, so a swapped side, a doubled
    # amplitude or a difference taken the wrong way round each show
    stage_sweep(tmp_path)
    _, stage = currents.stage_results(tmp_path, SUPPLIES)[2]
    a, b = stage["sides"]["a"], stage["sides"]["b"]
    assert a["ballast_drop"] == pytest.approx(15e-3, abs=2e-4)
    assert b["ballast_drop"] == pytest.approx(25e-3, abs=2e-4)
    assert a["ce_vbc_largest"] == pytest.approx(0.298, abs=2e-4)
    assert b["ce_vbc_largest"] == pytest.approx(0.338, abs=2e-4)
    assert b["damping_in_2f0"] / a["damping_in_2f0"] == pytest.approx(2.0, rel=5e-3)
    assert b["damping_out_2f0"] / a["damping_out_2f0"] == pytest.approx(2.0, rel=5e-3)


def test_largest_vbc_is_base_above_collector(tmp_path):
    # With the base swing in phase with x1 the junction never opens as far
    stage_sweep(tmp_path)
    record = np.loadtxt(tmp_path / "stage_record")
    for side in currents.SIDES:
        for name in (f"ce_base_{side}", f"ce_base_top_{side}"):
            column = 2 * currents.RECORD_VECTORS.index(name) + 1
            dc = np.mean(record[:, column])
            record[:, column] = 2 * dc - record[:, column]
    np.savetxt(tmp_path / "stage_record", record)
    _, stage = currents.stage_results(tmp_path, SUPPLIES)[2]
    assert stage["sides"]["a"]["ce_vbc_largest"] == pytest.approx(0.298 - 0.06, abs=2e-4)
    assert stage["sides"]["a"]["ce_base_dc"] == pytest.approx(0.915, abs=2e-4)


# COMPRESSION

def sweep_results(ip1_dbm, stage_ma):
    pin = np.array([-30.0, -16.0, -14.5, -13.0, -11.5, -10.0])
    pout = pin + 19.0 - np.clip((pin - (ip1_dbm - 4.0)) / 4.0, 0, None)
    return [({"pin": 1e-3 * 10 ** (i / 10), "pout": 1e-3 * 10 ** (o / 10), "stage_ma": ma}, {"number": n})
            for n, (i, o, ma) in enumerate(zip(pin, pout, stage_ma))]


@pytest.mark.parametrize("ip1_dbm, nearest", [(-14.1, 2), (-13.4, 3)])
def test_nearest_point_either_side_of_p1db(ip1_dbm, nearest):
    stage_ma = [14.0, 14.2, 14.4, 14.7, 15.0, 15.5]
    summary = currents.compression(sweep_results(ip1_dbm, stage_ma))
    assert summary["ip1db"] == pytest.approx(ip1_dbm, abs=1e-6)
    assert summary["nearest"] == nearest
    assert summary["rise_pct"] == pytest.approx(100 * (stage_ma[nearest] - 14.0) / 14.0)
    assert summary["compression"][nearest] == pytest.approx(1.0 + (summary["pin"][nearest] - ip1_dbm) / 4.0)


def test_stage_current_fall_reads_negative():
    summary = currents.compression(sweep_results(-14.1, [14.0, 13.9, 13.3, 13.0, 12.8, 12.5]))
    assert summary["rise_pct"] == pytest.approx(-5.0)


# RECORD

def test_record_writes_the_table_and_figures(tmp_path, capsys):
    known = stage_sweep(tmp_path, cb_scale=(2.0, 1.5))
    currents.record(tmp_path, SUPPLIES, "STAGE CURRENTS AT tt")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ratio_ss_a"]) == pytest.approx(2.0, rel=2e-3)
    assert float(figures["ratio_ss_b"]) == pytest.approx(1.5, rel=2e-3)
    assert int(float(figures["nearest_point"])) == 5
    text = (tmp_path / "stage_currents").read_text()
    assert "2 CE and 1 CB devices" in text
    assert "150.0 - j20.0" in text
    assert "the nearest drive point is 5" in text
    assert float(figures["ballast_nearest_mv"]) == pytest.approx(20.0, abs=0.2)
    assert float(figures["ce_vbc_nearest_v"]) == pytest.approx(0.308 + 0.05 * 0.9, abs=2e-4)
    pout = 10 * np.log10(known["pout_w"] / 1e-3)
    op1db = float(figures["op1db_dbm"])
    assert float(figures["ce_vbc_at_op1db_v"]) == pytest.approx(
        np.interp(op1db, pout, 0.308 + 0.05 * known["drive"]), abs=2e-4)
    assert "interpolated in output power: " in text
    # Both sides' CB base current together, 25 + 50 uA at every point
    for label in ("ss", "nearest", "last"):
        assert float(figures[f"cb_ib_{label}_ua"]) == pytest.approx(75.0, abs=0.2)
    # x2 swings in phase on both sides and the ports in antiphase, so the sides' largest Vce differ
    largest = max(1.25 + abs(1.1 * known["sides"][side]["port_voltage"] - 0.02) for side in currents.SIDES)
    assert float(figures["cb_vce_max_last_v"]) == pytest.approx(largest, abs=1e-3)
    assert len([line for line in text.splitlines() if line[:5].strip().isdigit()]) == 8 * 2 * 2 + 8


@pytest.mark.parametrize("damage", ["record", "points", "cells", "columns", "vbce", "base"])
def test_record_fails_on_a_missing_or_garbled_input(tmp_path, damage):
    stage_sweep(tmp_path)
    if damage == "record":
        (tmp_path / "stage_record").unlink()
    elif damage == "points":
        (tmp_path / "drive_points").write_text("0 -20 0.06\n")
    elif damage == "cells":
        (tmp_path / "cells.spice").unlink()
    elif damage == "columns":
        table = np.loadtxt(tmp_path / "stage_record")
        np.savetxt(tmp_path / "stage_record", table[:, :2 * len(post.DRIVE_VECTORS)])
    elif damage == "vbce":
        table = np.loadtxt(tmp_path / "stage_record")
        np.savetxt(tmp_path / "stage_record", table[:, :-2])
    else:
        table = np.loadtxt(tmp_path / "stage_record")
        table[100:, 2 * currents.RECORD_VECTORS.index("ce_base_b") + 1] = np.nan
        np.savetxt(tmp_path / "stage_record", table)
    with pytest.raises(MeasurementError):
        currents.record(tmp_path, SUPPLIES, "STAGE CURRENTS AT tt")
    assert not (tmp_path / "stage_currents").exists()


def test_main_needs_the_corner(tmp_path, monkeypatch, capsys):
    stage_sweep(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.0")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert currents.main(["record"]) == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert currents.main(["record"]) == 0
    assert (tmp_path / "stage_currents").read_text().startswith("STAGE CURRENTS AT tt, 2.0 V vcc, 1.2 V vdd")
    assert currents.main([]) == 2
