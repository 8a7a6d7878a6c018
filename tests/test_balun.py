import numpy as np
import pytest

from alyribbonamp import balun
from alyribbonamp.balun import BalunError


# NETWORK

def test_uncoupled_primary_is_its_own_coil():
    omega = 2 * np.pi * balun.FREQ
    z, efficiency = balun.network(200e-12, 60e-12, 0.0, 100e-15)
    assert z == pytest.approx(omega * 200e-12 / 12 + 1j * omega * 200e-12)
    assert efficiency == 0


def test_lossless_coupled_coils_pass_everything():
    z, efficiency = balun.network(600e-12, 80e-12, 0.9, 150e-15, q=1e9)
    assert efficiency == pytest.approx(1, abs=1e-6)
    assert z.real > 0


def test_port_capacitance_adds_in_parallel():
    omega = 2 * np.pi * balun.FREQ
    z_bare, efficiency_bare = balun.network(400e-12, 60e-12, 0.85, 100e-15)
    z, efficiency = balun.network(400e-12, 60e-12, 0.85, 100e-15, c_port=20e-15)
    assert 1 / z == pytest.approx(1 / z_bare + 1j * omega * 20e-15)
    assert efficiency == pytest.approx(efficiency_bare)


# BOUND

def test_limit_of_equal_q_coils():
    # k^2 Q^2 / (1 + sqrt(1 + k^2 Q^2))^2, worked by hand at k 0.9 and Q 12: 116.64 / 140.33
    assert balun.limit(0.9, 12) == pytest.approx(0.8312, abs=1e-4)
    assert balun.limit(0.45, 12) == pytest.approx(0.6919, abs=1e-3)


def test_bound_never_beats_the_limit_and_reaches_it():
    best = 0
    for r in (20, 40, 80, 160, 320):
        for x in (20, 60, 120, 240, 480):
            try:
                best = max(best, balun.bound(complex(r, x))["efficiency"])
            except BalunError:
                continue
            assert best <= balun.limit() + 1e-9
    assert best == pytest.approx(balun.limit(), abs=0.02)


def test_each_design_presents_its_target():
    found = balun.designs(60 + 135j, c_port=15e-15)
    assert found["efficiency"].size > 10
    for lp, ls, cs in zip(found["l_primary"][::50], found["l_secondary"][::50], found["c_secondary"][::50]):
        z, _ = balun.network(lp, ls, balun.K_WHOLE, cs, c_port=15e-15)
        assert z == pytest.approx(60 + 135j, rel=1e-6)


def test_port_capacitance_lowers_the_bound():
    # The figures of the two-coil equations at ss_hot's optimum load: none and 30 fF a side
    bare = balun.bound(60 + 135j)["efficiency"]
    loaded = balun.bound(60 + 135j, c_port=15e-15)["efficiency"]
    assert bare == pytest.approx(0.797, abs=0.005)
    assert loaded == pytest.approx(0.745, abs=0.005)


def test_capacitive_target_is_not_the_inductive_one():
    # Without a capacitor across the primary the network cannot look capacitive at 60 ohm
    assert balun.bound(60 + 135j)["efficiency"] > 0.7
    with pytest.raises(BalunError):
        balun.bound(60 - 135j)


@pytest.mark.parametrize("target, c_port", [(-10 + 50j, 0.0), (0 + 50j, 0.0), (60 + 135j, 5e-12)])
def test_impossible_targets_fail(target, c_port):
    with pytest.raises(BalunError):
        balun.bound(target, c_port)


@pytest.mark.parametrize("arguments", [(0, 60e-12, 0.8, 0), (200e-12, 60e-12, 1.0, 0), (200e-12, 60e-12, 0.8, -1e-15)])
def test_garbled_network_fails(arguments):
    with pytest.raises(BalunError):
        balun.network(*arguments)
