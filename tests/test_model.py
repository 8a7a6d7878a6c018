import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from alyribbonamp import measure, model, post
from alyribbonamp.measure import MeasurementError
from alyribbonamp.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
FREQ = 28e9

# Parameters near the extracted stage's fit at tt
KNOWN = dict(gain_db=19.16, osat_dbm=8.58, smoothness=1.31, phase_deg=-1.93, alpha_deg=3.70, beta=0.43)
PIN_DBM = -14.2 + np.array([-20.0, -9.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0])


def known():
    return model.RappSaleh(**KNOWN)


def known_sweep():
    pout, phase = model.sweep(known(), PIN_DBM)
    return PIN_DBM.copy(), pout, phase


# FIT

def test_fit_recovers_known_parameters():
    fitted, residuals = model.fit(*known_sweep())
    found = fitted.parameters()
    assert found["gain_db"] == pytest.approx(KNOWN["gain_db"], abs=1e-4)
    assert found["osat_dbm"] == pytest.approx(KNOWN["osat_dbm"], abs=1e-3)
    assert found["smoothness"] == pytest.approx(KNOWN["smoothness"], abs=1e-3)
    assert found["phase_deg"] == pytest.approx(KNOWN["phase_deg"], abs=1e-3)
    assert found["alpha_deg"] == pytest.approx(KNOWN["alpha_deg"], abs=1e-2)
    assert found["beta"] == pytest.approx(KNOWN["beta"], abs=1e-2)
    assert residuals["fit_rms_db"] < 1e-4
    assert residuals["fit_rms_deg"] < 1e-3


def test_fit_does_not_depend_on_point_order():
    pin, pout, phase = known_sweep()
    order = np.array([3, 7, 0, 5, 1, 6, 2, 4])
    fitted, _ = model.fit(pin[order], pout[order], phase[order])
    assert fitted.gain_db == pytest.approx(KNOWN["gain_db"], abs=1e-4)


def test_factor_of_two_in_power_moves_the_gain():
    pin, pout, phase = known_sweep()
    fitted, _ = model.fit(pin, pout + 10 * np.log10(2), phase)
    assert fitted.gain_db == pytest.approx(KNOWN["gain_db"] + 3.0103, abs=1e-3)
    found = model.figures({"pin_dbm": pin, "pout_dbm": pout + 10 * np.log10(2), "phase_deg": phase},
                          10 ** (KNOWN["gain_db"] / 20) * np.exp(1j * np.radians(KNOWN["phase_deg"])))
    assert found["gain_err_db"] == pytest.approx(3.0103, abs=1e-3)


def test_flipped_phase_sign_moves_the_phase():
    pin, pout, phase = known_sweep()
    fitted, _ = model.fit(pin, pout, -phase)
    assert fitted.phase_deg == pytest.approx(-KNOWN["phase_deg"], abs=1e-3)
    assert fitted.alpha_deg == pytest.approx(-KNOWN["alpha_deg"], abs=1e-2)


@pytest.mark.parametrize("column, value", [("pout", np.nan), ("phase", np.inf), ("pin", np.nan)])
def test_fit_fails_on_a_value_that_is_not_finite(column, value):
    pin, pout, phase = known_sweep()
    {"pin": pin, "pout": pout, "phase": phase}[column][3] = value
    with pytest.raises(ModelError):
        model.fit(pin, pout, phase)


def test_fit_fails_on_a_short_or_ragged_sweep():
    pin, pout, phase = known_sweep()
    with pytest.raises(ModelError):
        model.fit(pin[:4], pout[:4], phase[:4])
    with pytest.raises(ModelError):
        model.fit(pin, pout[:-1], phase)


def test_fit_fails_on_a_repeated_input_power():
    pin, pout, phase = known_sweep()
    pin[2] = pin[1]
    with pytest.raises(ModelError):
        model.fit(pin, pout, phase)


def test_fit_fails_without_compression():
    pin = PIN_DBM - 10.0
    pout, phase = model.sweep(known(), pin)
    with pytest.raises(ModelError):
        model.fit(pin, pout, phase)


# RAPP AND SALEH

def test_small_signal_gain_and_phase():
    pout, phase = model.sweep(known(), np.array([-80.0]))
    assert pout[0] == pytest.approx(-80.0 + KNOWN["gain_db"], abs=1e-5)
    assert phase[0] == pytest.approx(KNOWN["phase_deg"], abs=1e-5)


def test_saturation_and_phase_at_high_drive():
    pout, phase = model.sweep(known(), np.array([30.0]))
    assert pout[0] == pytest.approx(KNOWN["osat_dbm"], abs=1e-3)
    assert phase[0] == pytest.approx(KNOWN["phase_deg"] + KNOWN["alpha_deg"] / KNOWN["beta"], abs=1e-2)


def test_op1db_closed_form_matches_the_sweep():
    pin = np.linspace(-40.0, 0.0, 4001)
    pout, _ = model.sweep(known(), pin)
    _, op1db = measure.p1db(pin, pout)
    assert known().op1db_dbm() == pytest.approx(op1db, abs=2e-3)


def test_model_rejects_bad_shape_parameters():
    with pytest.raises(ModelError):
        model.RappSaleh(19.0, 8.0, 0.0)
    with pytest.raises(ModelError):
        model.RappSaleh(19.0, 8.0, 1.0, beta=-0.1)


# TWO TONE

@pytest.mark.parametrize("a3", [-40.0, -40.0 + 15.0j, 8.0 - 3.0j])
@pytest.mark.parametrize("tone", [0.003, 0.03])
def test_cubic_imd3_matches_closed_form(a3, tone):
    cubic = model.Cubic(10.0 * np.exp(0.4j), a3)
    imd3 = model.imd3_dbc(model.two_tone(cubic, tone))
    assert imd3 == pytest.approx(cubic.imd3_closed_form(tone), abs=1e-6)


def test_cubic_imd3_by_hand():
    # a3 A^2 = 0.004 and a1 + 3 a3 A^2 = 9.988, so IMD3 = 20 log10(0.004 / 9.988) = -67.95 dBc.
    cubic = model.Cubic(10.0, -10.0)
    assert model.imd3_dbc(model.two_tone(cubic, 0.02)) == pytest.approx(-67.948, abs=1e-3)


def test_cubic_imd3_rises_two_to_one():
    cubic = model.Cubic(10.0, -1.0)
    low = model.imd3_dbc(model.two_tone(cubic, 1e-3))
    high = model.imd3_dbc(model.two_tone(cubic, 1e-3 * 10 ** 0.5))
    assert high - low == pytest.approx(20.0, abs=1e-3)


def test_two_tone_scaled_to_the_output_power():
    cubic = model.Cubic(10.0, -40.0)
    tone = model.tone_for_output(cubic, 0.0)
    levels = model.tone_levels(model.two_tone(cubic, tone))
    for wanted in levels["wanted"]:
        assert model.power_dbm(wanted) == pytest.approx(0.0, abs=1e-6)


def test_known_model_imd3_at_zero_dbm():
    imd3, tone = model.imd3_at_output(known(), 0.0)
    levels = model.tone_levels(model.two_tone(known(), tone))
    assert model.power_dbm(levels["wanted"][1]) == pytest.approx(0.0, abs=1e-6)
    assert -40.0 < imd3 < -15.0


def test_linear_model_has_no_imd3():
    assert model.imd3_dbc(model.two_tone(model.Cubic(3.0, 0.0), 0.1)) < -250.0


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_imd3_takes_the_worse_side(lower, upper):
    time = np.arange(256) * 2.0 / 256
    envelope = (np.exp(-1j * np.pi * time) + np.exp(1j * np.pi * time)
                + lower * np.exp(-3j * np.pi * time) + upper * np.exp(3j * np.pi * time))
    assert model.imd3_dbc(envelope) == pytest.approx(20 * np.log10(0.03), abs=1e-9)


def test_two_tone_fails_on_a_garbled_envelope():
    with pytest.raises(ModelError):
        model.imd3_dbc(np.full(64, np.nan))
    with pytest.raises(ModelError):
        model.imd3_dbc(np.ones(8))
    with pytest.raises(ModelError):
        model.imd3_dbc(np.zeros(64))


def test_two_tone_fails_beyond_saturation():
    with pytest.raises(ModelError):
        model.tone_for_output(known(), KNOWN["osat_dbm"] + 1.0)


# FIGURES

def test_figures_of_a_known_sweep():
    pin, pout, phase = known_sweep()
    s21 = 10 ** ((KNOWN["gain_db"] + 0.2) / 20) * np.exp(1j * np.radians(KNOWN["phase_deg"] - 1.0))
    found = model.figures({"pin_dbm": pin, "pout_dbm": pout, "phase_deg": phase}, s21)
    assert found["gain_err_db"] == pytest.approx(0.2, abs=1e-4)
    assert found["phase_err_deg"] == pytest.approx(1.0, abs=1e-3)
    assert found["model_op1db_dbm"] == pytest.approx(known().op1db_dbm(), abs=1e-3)
    assert found["two_tone_headroom_db"] == pytest.approx(PIN_DBM[-1] - found["two_tone_pin_dbm"] - 6.0206, abs=1e-6)


def test_figures_gain_error_is_absolute():
    pin, pout, phase = known_sweep()
    drive = {"pin_dbm": pin, "pout_dbm": pout, "phase_deg": phase}
    above = model.figures(drive, 10 ** ((KNOWN["gain_db"] + 0.3) / 20))["gain_err_db"]
    below = model.figures(drive, 10 ** ((KNOWN["gain_db"] - 0.3) / 20))["gain_err_db"]
    assert above == pytest.approx(0.3, abs=1e-4)
    assert below == pytest.approx(0.3, abs=1e-4)


def test_figures_fail_without_transmission():
    pin, pout, phase = known_sweep()
    with pytest.raises(ModelError):
        model.figures({"pin_dbm": pin, "pout_dbm": pout, "phase_deg": phase}, 0.0)


# BENCH FILES

def write_bench_files(folder, pin_dbm, pout_dbm, phase_deg, settle=40, cycles=16, steps=128):
    """A record stepping through the points as the model bench writes it, and its points file."""
    per_point = (settle + cycles) / FREQ
    count = len(pin_dbm)
    time = np.linspace(0, count * per_point, count * (settle + cycles) * steps + 1)
    point = np.minimum((time / per_point).astype(int), count - 1)
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pout_dbm)[point] / 10))
    omega_t = 2 * np.pi * FREQ * time
    rfout = out * np.sin(omega_t + np.radians(np.asarray(phase_deg)[point]))
    stage = np.full_like(time, -14e-3)
    np.savetxt(folder / "model_record", np.column_stack([time, rfout, time, stage]))
    rows = [(k, pin, np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)), (k * (settle + cycles) + settle) / FREQ,
             (k + 1) * (settle + cycles) / FREQ) for k, pin in enumerate(pin_dbm)]
    np.savetxt(folder / "model_points", np.array(rows), header="point pin_dbm vsource_v start_s stop_s")
    np.savetxt(folder / "model_ac.txt", np.array([[FREQ, -2.5, 3.0]]))


def test_bench_files_give_known_tones(tmp_path):
    pin = np.array([-30.0, -20.0, -15.0, -12.0, -10.0])
    pout = np.array([-11.0, -1.2, 2.5, 4.0, 5.1])
    phase = np.array([-3.0, -2.5, 10.0, 95.0, 179.0])
    write_bench_files(tmp_path, pin, pout, phase)
    sweep = post.model_sweep(tmp_path)
    assert sweep["pin_dbm"] == pytest.approx(pin, abs=1e-4)
    assert sweep["pout_dbm"] == pytest.approx(pout, abs=0.01)
    assert sweep["phase_deg"] == pytest.approx(phase, abs=0.2)
    assert sweep["drift_pct"] == pytest.approx(np.zeros(5), abs=1e-6)


def test_bench_phase_is_unwrapped(tmp_path):
    pin = np.array([-30.0, -20.0, -15.0, -12.0, -10.0])
    write_bench_files(tmp_path, pin, pin + 19.0, np.array([170.0, 175.0, 179.0, -178.0, -175.0]))
    assert post.model_sweep(tmp_path)["phase_deg"] == pytest.approx([170.0, 175.0, 179.0, 182.0, 185.0], abs=0.2)


def test_ac_gain_is_twice_the_output(tmp_path):
    write_bench_files(tmp_path, PIN_DBM[:5], PIN_DBM[:5] + 19.0, np.zeros(5))
    _, s21 = post.model_files(tmp_path)
    assert s21 == pytest.approx(complex(-5.0, 6.0))


def test_ac_gain_fails_off_frequency(tmp_path):
    np.savetxt(tmp_path / "model_ac.txt", np.array([[27e9, 1.0, 0.0]]))
    with pytest.raises(MeasurementError):
        post.read_ac_gain(tmp_path / "model_ac.txt")


@pytest.mark.parametrize("name", ["model_record", "model_points", "model_ac.txt"])
def test_bench_files_missing(tmp_path, name):
    write_bench_files(tmp_path, PIN_DBM[:5], PIN_DBM[:5] + 19.0, np.zeros(5))
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        post.model_files(tmp_path)


@pytest.mark.parametrize("name", ["model_record", "model_points", "model_ac.txt"])
def test_bench_files_garbled(tmp_path, name):
    write_bench_files(tmp_path, PIN_DBM[:5], PIN_DBM[:5] + 19.0, np.zeros(5))
    (tmp_path / name).write_text("0 1 nan\nhello\n")
    with pytest.raises(MeasurementError):
        post.model_files(tmp_path)


def test_bench_record_short_of_the_last_point(tmp_path):
    write_bench_files(tmp_path, PIN_DBM[:5], PIN_DBM[:5] + 19.0, np.zeros(5))
    lines = (tmp_path / "model_record").read_text().splitlines()
    (tmp_path / "model_record").write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")
    with pytest.raises(MeasurementError):
        post.model_sweep(tmp_path)


# BENCH SCRIPT

def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert load_bench().main() != 0
    assert "error" in capsys.readouterr().err


def test_bench_fails_on_a_simulator_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.simulate("broken deck\nr1 a 0 1k\nxmissing a nosuchcell\n.op\n.end\n", tmp_path)


def test_bench_deck_includes_the_configuration(tmp_path):
    text = load_bench().deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "trim_search.inc" in text
    assert text.count("tran ") == 1
