import numpy as np
import pytest

from alyribbonamp import post
from alyribbonamp.measure import MeasurementError

FREQ = 28e9
SUPPLIES = {"vdd": 1.2, "vcc": 2.0}


def write_sweep(folder, pin_dbm, pout_dbm, phase_deg, stage_ma=10.0, x1_peaks=(1.0, 1.1), out_swings=(0.5, 0.6)):
    """One record stepping through the points, 4 settling and 20 measured cycles a point, as the deck writes."""
    per_point = 24 / FREQ
    time = np.linspace(0, len(pin_dbm) * per_point, len(pin_dbm) * 24 * 64 + 1)
    omega_t = 2 * np.pi * FREQ * time
    point = np.minimum((time / per_point).astype(int), len(pin_dbm) - 1)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pout_dbm)[point] / 10))
    wave = np.cos(omega_t)
    columns = {
        # Output phase taken against the source's sin(w t).
        "rfout": amplitude * np.sin(omega_t + np.radians(np.asarray(phase_deg)[point])),
        "i_vccpa": np.full_like(time, -stage_ma / 1e3),
        "i_vcc": np.full_like(time, -1e-3),
        "i_vdd": np.full_like(time, -8e-3),
        "x1a": 0.75 + (x1_peaks[0] - 0.75) * wave,
        "x1b": 0.75 + (x1_peaks[1] - 0.75) * wave,
        "outp": 2.0 + out_swings[0] * wave,
        "outn": 2.0 - out_swings[1] * wave,
        "x2a": 0.75 + 0.05 * wave,
        "x2b": 0.75 - 0.05 * wave,
    }
    table = np.column_stack([part for name in post.DRIVE_VECTORS for part in (time, columns[name])])
    np.savetxt(folder / "drive_record", table)
    rows = [(index, pin, np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)), (index * 24 + 4) / FREQ, (index + 1) * 24 / FREQ)
            for index, pin in enumerate(pin_dbm)]
    np.savetxt(folder / "drive_points", np.array(rows), header="point pin_dbm vsource_v start_s stop_s")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def sweep():
    pin = -4.0 + np.array([-20, -6, -4.5, -3, -1.5, 0, 1.5, 3])
    drop = np.clip((pin + 8.0) / 4.0, 0, None)
    return pin, pin + 14.0 - drop


def test_drive_figures(tmp_path, capsys):
    pin, pout = sweep()
    phase = 30.0 + 0.5 * np.arange(8)
    write_sweep(tmp_path, pin, pout, phase)
    post.drive(tmp_path, SUPPLIES)
    found = figures(capsys.readouterr().out)
    assert found["op1db_dbm"] == pytest.approx(-4.0 + 13.0, abs=0.01)
    assert found["gain_ss_db"] == pytest.approx(14.0, abs=0.01)
    best = max((1e-3 * 10 ** (o / 10) - 1e-3 * 10 ** (i / 10)) for i, o in zip(pin, pout))
    assert found["pae_peak_pct"] == pytest.approx(100 * best / (2.0 * 10e-3), rel=1e-3)
    assert found["pae_total_pct"] == pytest.approx(100 * best / (2.0 * 11e-3 + 1.2 * 8e-3), rel=1e-3)
    assert found["idc_p0_ma"] == pytest.approx(10.0)
    assert found["upper_vce_least_p0_v"] == pytest.approx(2.0 - 0.6 - (0.75 - 0.05), abs=1e-3)


def test_drive_phase_sign(tmp_path, capsys):
    pin, pout = sweep()
    # Phase falls 1 degree a point, so 2.4 degrees at OP1dB - 3 dB (between points 2 and 3).
    phase = -1.0 * np.arange(8)
    write_sweep(tmp_path, pin, pout, phase)
    post.drive(tmp_path, SUPPLIES)
    assert figures(capsys.readouterr().out)["ampm_deg"] == pytest.approx(2.4, abs=0.01)


@pytest.mark.parametrize("peaks", [(1.0, 1.3), (1.3, 1.0)])
def test_vce_peak_either_half(tmp_path, capsys, peaks):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8), x1_peaks=peaks)
    post.drive(tmp_path, SUPPLIES)
    assert figures(capsys.readouterr().out)["vce_peak_v"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("swings", [(0.5, 0.9), (0.9, 0.5)])
def test_collector_peak_either_half(tmp_path, capsys, swings):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8), out_swings=swings)
    post.drive(tmp_path, SUPPLIES)
    assert figures(capsys.readouterr().out)["collector_peak_v"] == pytest.approx(2.9, abs=1e-6)


def test_drive_fails_on_a_missing_record(tmp_path):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8))
    (tmp_path / "drive_record").unlink()
    with pytest.raises(MeasurementError):
        post.drive(tmp_path, SUPPLIES)


def test_drive_fails_on_a_short_record(tmp_path):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8))
    lines = (tmp_path / "drive_record").read_text().splitlines()
    (tmp_path / "drive_record").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        post.drive(tmp_path, SUPPLIES)


def test_drive_fails_on_a_garbled_record(tmp_path):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8))
    (tmp_path / "drive_record").write_text("time rfout\n0 nan\n")
    with pytest.raises(MeasurementError):
        post.drive(tmp_path, SUPPLIES)


def test_main_reports_an_error_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sp"]) == 1
    assert "error" in capsys.readouterr().err


# LOAD-PULL
# The same record into a 200 ohm load gives a quarter of the power it gives into 50 ohm.

def test_load_pull_takes_the_load_resistance(tmp_path, capsys):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8))
    (tmp_path / "load_resistance").write_text("200\n")
    post.load_pull(tmp_path, SUPPLIES)
    found = figures(capsys.readouterr().out)
    assert found["load_resistance_ohm"] == pytest.approx(200.0)
    assert found["op1db_dbm"] == pytest.approx(-4.0 + 13.0 - 10 * np.log10(4.0), abs=0.01)
    assert found["upper_vce_at_op1db_v"] == pytest.approx(2.0 - 0.6 - (0.75 - 0.05), abs=1e-3)


@pytest.mark.parametrize("text", [None, "", "two hundred\n", "0\n", "-200\n"])
def test_load_pull_fails_without_a_load_resistance(tmp_path, text):
    pin, pout = sweep()
    write_sweep(tmp_path, pin, pout, np.zeros(8))
    if text is not None:
        (tmp_path / "load_resistance").write_text(text)
    with pytest.raises(MeasurementError):
        post.load_pull(tmp_path, SUPPLIES)
