import numpy as np
import pytest

from alyribbonamp import sparams
from alyribbonamp.measure import MeasurementError

FREQ = np.array([1e9, 28e9, 60e9])


def two_port(s11, s21, s12, s22):
    s = np.empty((FREQ.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


# ROLLETT

def test_rollett_of_a_matched_attenuator():
    # A matched 6 dB pad: K = (1 + |S21 S12|^2) / (2 |S21 S12|) with |delta| = |S21 S12|.
    k, delta = sparams.rollett(two_port(0, 0.5, 0.5, 0))
    assert k == pytest.approx(np.full(3, (1 + 0.0625) / 0.5))
    assert delta == pytest.approx(np.full(3, 0.25))


def test_rollett_flags_an_unstable_two_port():
    k, delta = sparams.rollett(two_port(0.9, 4.0, 0.3, 0.9))
    assert np.all(k < 1)


def test_rollett_refuses_other_port_counts():
    with pytest.raises(MeasurementError):
        sparams.rollett(np.zeros((3, 3, 3)))
    with pytest.raises(MeasurementError):
        sparams.rollett(two_port(0.1, 0, 0, 0.1))


# WORST IN BAND

@pytest.mark.parametrize("values", [[3.0, 1.2, 2.0], [2.0, 1.2, 3.0]])
def test_worst_minimum_either_order(values):
    assert sparams.worst(FREQ, values, 1e9, 60e9, min) == (1.2, 28e9)


@pytest.mark.parametrize("values, expected", [([0.2, 0.9, 0.5], 0.9), ([0.9, 0.2, 0.5], 0.9), ([0.2, 0.5, 0.9], 0.9)])
def test_worst_maximum_either_order(values, expected):
    assert sparams.worst(FREQ, values, 1e9, 60e9, max)[0] == expected


def test_worst_keeps_to_the_band():
    assert sparams.worst(FREQ, [0.1, 2.0, 3.0], 10e9, 60e9, min) == (2.0, 28e9)
    with pytest.raises(MeasurementError):
        sparams.worst(FREQ, [1, 2, 3], 70e9, 80e9, min)


def test_at_needs_the_exact_point():
    assert sparams.at(FREQ, np.array([1, 2, 3]), 28e9) == 2
    with pytest.raises(MeasurementError):
        sparams.at(FREQ, np.array([1, 2, 3]), 27e9)


# MIXED MODE

def half_thru():
    """Input + straight to output +, input - and output - open: half of each mode gets through."""
    s = np.zeros((FREQ.size, 4, 4), dtype=complex)
    # Ports: 1 input +, 2 input -, 3 output +, 4 output -.
    s[:, 2, 0] = s[:, 0, 2] = 1
    s[:, 1, 1] = s[:, 3, 3] = 1
    return s


def crossed_thru():
    """Input + to output -, input - to output +: differential gain -1, common-mode gain +1."""
    s = np.zeros((FREQ.size, 4, 4), dtype=complex)
    s[:, 3, 0] = s[:, 0, 3] = 1
    s[:, 2, 1] = s[:, 1, 2] = 1
    return s


def test_mixed_mode_pairs_the_inputs():
    differential, common = sparams.mixed_mode(FREQ, half_thru())
    assert differential[:, 1, 0] == pytest.approx(np.full(3, 0.5))
    assert differential[:, 0, 0] == pytest.approx(np.full(3, 0.5))
    assert common[:, 1, 0] == pytest.approx(np.full(3, 0.5))


def test_mixed_mode_separates_the_modes():
    differential, common = sparams.mixed_mode(FREQ, crossed_thru())
    assert differential[:, 1, 0] == pytest.approx(np.full(3, -1))
    assert common[:, 1, 0] == pytest.approx(np.full(3, 1))


def test_mixed_mode_refuses_a_two_port():
    with pytest.raises(MeasurementError):
        sparams.mixed_mode(FREQ, np.zeros((3, 2, 2)))


# READING

def write_wrdata(path, s):
    ports = s.shape[1]
    columns = []
    for row in range(ports):
        for column in range(ports):
            columns += [FREQ, s[:, row, column].real, s[:, row, column].imag]
    np.savetxt(path, np.column_stack(columns))


def test_read_wrdata_round_trip(tmp_path):
    s = two_port(0.1 + 0.2j, 3 - 1j, 0.01j, -0.3)
    write_wrdata(tmp_path / "sp.txt", s)
    freq, read = sparams.read_wrdata(tmp_path / "sp.txt", 2)
    assert freq == pytest.approx(FREQ)
    assert read == pytest.approx(s)


def test_read_wrdata_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(tmp_path / "absent.txt", 2)
    (tmp_path / "short.txt").write_text("1e9 0.1 0.2\n2e9 0.1 0.2\n")
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(tmp_path / "short.txt", 2)
    (tmp_path / "words.txt").write_text("frequency S_1_1\n")
    with pytest.raises(MeasurementError):
        sparams.read_wrdata(tmp_path / "words.txt", 2)
