import numpy as np
import pytest
import skrf

from alyribbonamp import touchstone
from alyribbonamp.measure import MeasurementError

FREQ = np.array([1e9, 28e9, 60e9])
# S11, S12, S21, S22 at each frequency, all different so that a swapped pair shows
S = np.array([
    [0.1 + 0.2j, 0.01 - 0.02j, 3.0 + 1.0j, 0.3 - 0.1j],
    [-0.2 + 0.1j, 0.02 + 0.01j, -5.0 + 7.0j, 0.1 + 0.4j],
    [0.5 + 0.0j, 0.05 + 0.03j, 0.2 - 0.6j, -0.2 - 0.2j],
])


def write_run(folder, corner, rows=S):
    run = folder / "runs" / corner
    run.mkdir(parents=True)
    lines = []
    for freq, row in zip(FREQ, rows):
        lines.append(" ".join(f"{freq:.9e} {value.real:.9e} {value.imag:.9e}" for value in row))
    (run / "sp.txt").write_text("\n".join(lines) + "\n")


def test_the_file_reads_back_with_each_parameter_in_its_place(tmp_path):
    write_run(tmp_path, "tt")
    (path,) = touchstone.write(tmp_path / "runs", tmp_path / "out", corners=("tt",))
    network = skrf.Network(str(path))
    assert network.f == pytest.approx(FREQ)
    assert network.s[:, 0, 0] == pytest.approx(S[:, 0])
    assert network.s[:, 0, 1] == pytest.approx(S[:, 1])
    assert network.s[:, 1, 0] == pytest.approx(S[:, 2])
    assert network.s[:, 1, 1] == pytest.approx(S[:, 3])
    assert network.z0 == pytest.approx(np.full((3, 2), 50.0))


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt")
    with pytest.raises(MeasurementError):
        touchstone.write(tmp_path / "runs", tmp_path / "out", corners=("tt", "ss_hot"))


def test_a_garbled_run_fails(tmp_path):
    write_run(tmp_path, "tt")
    (tmp_path / "runs" / "tt" / "sp.txt").write_text("1e9 0.1 nan\n")
    with pytest.raises(MeasurementError):
        touchstone.write(tmp_path / "runs", tmp_path / "out", corners=("tt",))
