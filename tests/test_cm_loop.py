import numpy as np
import pytest
import skrf

from alyribbonamp import post
from alyribbonamp.measure import MeasurementError

FREQ = np.linspace(40e9, 60e9, 21)


def node_values(device, branch):
    """The voltage and the branch's outward current that 1 A into the node gives."""
    voltage = 1.0 / (1.0 / device + 1.0 / branch)
    return voltage, voltage / branch


def write_site(path, device, branch, other_device=None):
    voltage_a, outward_a = node_values(device, branch)
    voltage_b, outward_b = node_values(device if other_device is None else other_device, branch)
    columns = []
    for vector in (voltage_a, voltage_b, outward_a, outward_b):
        columns += [FREQ, np.real(vector) * np.ones_like(FREQ), np.imag(vector) * np.ones_like(FREQ)]
    np.savetxt(path, np.column_stack(columns))


def write_sites(folder, device=None):
    for site in post.LOOP_SITES:
        write_site(folder / f"cm_loop_{site}.txt", 10.0 - 5.0j if device is None else device, 22.0 + 5.0j)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_split_recovers_both_sides():
    device, branch = -2.0 - 11.4j, 22.0 + 5.3j
    voltage, outward = node_values(device, branch)
    node, looking_in, looking_out = post.split_impedance(voltage, outward)
    assert node == pytest.approx(voltage)
    assert looking_in == pytest.approx(device)
    assert looking_out == pytest.approx(branch)


def test_split_scales_with_the_test_current():
    voltage, outward = node_values(4.0 + 1.0j, 10.0)
    _, looking_in, _ = post.split_impedance(2 * voltage, 2 * outward, injected=2.0)
    assert looking_in == pytest.approx(4.0 + 1.0j)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_least_real_part_either_order(tmp_path, capsys, slope):
    # The device side's real part runs from -3 to +1 ohm, or back, across the band.
    real = -1.0 + slope * 2.0 * (FREQ - 50e9) / 10e9
    write_sites(tmp_path)
    write_site(tmp_path / "cm_loop_base.txt", real - 11.0j, 22.0 + 5.0j)
    post.cm_loop(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["base_re_min_ohm"] == pytest.approx(-3.0, abs=1e-6)
    assert found["base_re_min_ghz"] == pytest.approx(40.0 if slope > 0 else 60.0)
    assert found["x1_re_min_ohm"] == pytest.approx(10.0, abs=1e-6)
    assert "base   50.0" in (tmp_path / "cm_loop_table.txt").read_text()


def test_unequal_sides_fail(tmp_path):
    write_sites(tmp_path)
    write_site(tmp_path / "cm_loop_x1.txt", 10.0 - 5.0j, 6.0 + 17.0j, other_device=1e6)
    with pytest.raises(MeasurementError, match="common mode"):
        post.cm_loop(tmp_path)


def test_missing_site_fails(tmp_path):
    write_sites(tmp_path)
    (tmp_path / "cm_loop_b2.txt").unlink()
    with pytest.raises(MeasurementError):
        post.cm_loop(tmp_path)


def test_garbled_site_fails(tmp_path):
    write_sites(tmp_path)
    (tmp_path / "cm_loop_x2.txt").write_text("40e9 1.0 0.0\nnot a number\n")
    with pytest.raises(MeasurementError):
        post.cm_loop(tmp_path)


def test_frequency_columns_must_agree(tmp_path):
    write_sites(tmp_path)
    path = tmp_path / "cm_loop_port.txt"
    table = np.loadtxt(path)
    table[:, 3] *= 1.01
    np.savetxt(path, table)
    with pytest.raises(MeasurementError, match="frequency"):
        post.cm_loop(tmp_path)


# COMMON-MODE BAND

def four_port(common_s11):
    """Single-ended four-port of a matched differential attenuator and a given common-mode input."""
    mixed = np.zeros((FREQ.size, 4, 4), dtype=complex)
    mixed[:, 1, 0] = mixed[:, 0, 1] = 0.5
    mixed[:, 2, 2] = common_s11
    mixed[:, 3, 2] = 2.0
    mixed[:, 2, 3] = 0.01
    mixed[:, 3, 3] = 0.3
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=mixed, z0=50.0)
    network.gmm2se(p=2)
    return network.s


def write_cm(path, s):
    columns = []
    for row in range(4):
        for column in range(4):
            columns += [FREQ, s[:, row, column].real, s[:, row, column].imag]
    np.savetxt(path, np.column_stack(columns))


def test_band_finds_the_active_input(tmp_path, capsys):
    # |S11| of the common mode is 1.2 from 45 to 50 GHz and 0.5 elsewhere.
    common_s11 = np.where((FREQ >= 45e9) & (FREQ <= 50e9), 1.2, 0.5)
    write_cm(tmp_path / "cm.txt", four_port(common_s11))
    post.common_mode_band(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["s11_above_1_points"] == 6
    assert found["s11_above_1_from_ghz"] == pytest.approx(45.0)
    assert found["s11_above_1_to_ghz"] == pytest.approx(50.0)
    assert found["s22_above_1_points"] == 0
    assert found["k_below_1_from_ghz"] == pytest.approx(45.0)
    assert found["k_below_1_to_ghz"] == pytest.approx(50.0)
    assert "s22_above_1_from_ghz" not in found


def test_band_fails_without_the_four_port(tmp_path):
    with pytest.raises(MeasurementError):
        post.common_mode_band(tmp_path)
    (tmp_path / "cm.txt").write_text("1e9 0.1 0.2\n")
    with pytest.raises(MeasurementError):
        post.common_mode_band(tmp_path)


def test_output_sites(tmp_path, capsys):
    for site in post.OUTPUT_LOOP_SITES:
        write_site(tmp_path / f"cm_loop_out_{site}.txt", 10.0 - 5.0j, 22.0 + 5.0j)
    write_site(tmp_path / "cm_loop_out_collector.txt", -4.0 + 30.0j, 22.0 + 5.0j)
    post.cm_loop(tmp_path, post.OUTPUT_LOOP_SITES, "cm_loop_out")
    found = figures(capsys.readouterr().out)
    assert found["collector_re_min_ohm"] == pytest.approx(-4.0, abs=1e-6)
    assert found["b2_re_min_ohm"] == pytest.approx(10.0, abs=1e-6)
    assert "collector   50.0" in (tmp_path / "cm_loop_out_table.txt").read_text()
    (tmp_path / "cm_loop_out_x2.txt").unlink()
    with pytest.raises(MeasurementError):
        post.cm_loop(tmp_path, post.OUTPUT_LOOP_SITES, "cm_loop_out")
