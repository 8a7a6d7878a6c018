import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

# KNOWN LOOP
# An inverting transconductor into R1 || C1 (pole at 1 kHz), a gain of 20, then rs into c2, loaded
# by rin in series with rx. The break sits at rin's driven end, so both sides of it carry current.
# By hand: T0 = 0.1 m * 100 k * 20 * (2k / 3k) * (1k / 2k) = 666.7 (56.48 dB), the second pole is
# 1 / (2 pi (1k || 2k) 500p) = 477 kHz, |T| = 1 at 473 kHz, and the margin is
# 180 - atan(473 / 1) - atan(473 / 477) = 45.4 deg.
GM, R1, C1, A2, RS, RIN, RX, C2 = 1e-3, 100e3, 1.59155e-9, 20.0, 1e3, 1e3, 1e3, 500e-12

TOY = """\
.subckt toyloop
gfwd a 0 x 0 {gm}
r1 a 0 {r1}
c1 a 0 {c1}
e2 e 0 a 0 {a2}
rs e in {rs}
c2 in 0 {c2}
rin in x {rin}
rx x 0 {rx}
.ends toyloop
"""


def toy(gm=GM):
    return TOY.format(gm=gm, r1=R1, c1=C1, a2=A2, rs=RS, c2=C2, rin=RIN, rx=RX)


def analytic(freq, gm=GM):
    s = 2j * np.pi * np.asarray(freq)
    load = 1.0 / (1.0 / (RIN + RX) + s * C2)
    return gm * R1 / (1 + s * R1 * C1) * A2 * load / (RS + load) * RX / (RIN + RX)


def run_toy(tmp_path, gm=GM):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    probed, driver = loop.insert_break(toy(gm), "toyloop", "rin", 1)
    assert driver == "in"
    deck = "known loop\n" + probed + "xdut toyloop\n" + loop.control("xdut", driver) + ".end\n"
    return loop.simulate(deck, tmp_path)


def test_known_loop_matches_hand_figures(tmp_path):
    freq, gain = run_toy(tmp_path)
    figures = loop.margins(freq, gain)
    assert figures["loop_gain_db"] == pytest.approx(56.48, abs=0.02)
    assert figures["loop_phase_lf_deg"] == pytest.approx(-0.57, abs=0.02)  # atan(10 Hz / 1 kHz)
    assert figures["unity_mhz"] == pytest.approx(0.473, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(45.4, abs=0.2)
    assert figures["crossings"] == 1


def test_known_loop_matches_its_transfer_function(tmp_path):
    freq, gain = run_toy(tmp_path)
    expected = analytic(freq)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3


def test_positive_feedback_has_no_margin(tmp_path):
    freq, gain = run_toy(tmp_path, gm=-GM)
    figures = loop.margins(freq, gain)
    assert figures["loop_phase_lf_deg"] == pytest.approx(-180.57, abs=0.02)
    assert figures["pm_deg"] <= 0.0


def test_voltage_injection_alone_misreads_the_known_loop(tmp_path):
    # Middlebrook's Tv alone counts the load as ideal; here the load is 2 kohm against 1 kohm
    freq, gain = run_toy(tmp_path)
    table = np.loadtxt(tmp_path / "loop_voltage.txt")
    tv = -(table[:, 1] + 1j * table[:, 2]) / (table[:, 4] + 1j * table[:, 5])
    assert abs(tv[0]) > 1.4 * abs(gain[0])


# MARGIN ON SYNTHETIC LOOPS

def shaped(points_gain, points_phase):
    """A loop gain through (Hz, magnitude) and (Hz, deg) points, log-interpolated."""
    freq = np.logspace(0, 7, 701)
    log_gain = np.interp(np.log10(freq), *np.log10(np.array(points_gain).T))
    phase = np.interp(np.log10(freq), np.log10([p[0] for p in points_phase]), [p[1] for p in points_phase])
    return freq, 10 ** log_gain * np.exp(1j * np.radians(phase))


GAIN_BUMP = [(1, 100), (100, 1e-0), (300, 0.5), (1e3, 1.0), (3e3, 2.0), (1e4, 1.0), (1e7, 1e-3)]


@pytest.mark.parametrize("first, last", [(-150.0, -100.0), (-100.0, -150.0)])
def test_worst_of_several_crossings_in_either_order(first, last):
    phase = [(1, 0.0), (100, first), (1e3, -120.0), (1e4, last), (1e7, -170.0)]
    freq, gain = shaped(GAIN_BUMP, phase)
    figures = loop.margins(freq, gain)
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(30.0, abs=0.5)
    assert figures["unity_mhz"] == pytest.approx((100 if first < last else 1e4) / 1e6, rel=0.02)


def test_gain_below_one_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(loop.LoopError):
        loop.margins(freq, 0.5 / (1 + 1j * freq / 100))


def test_gain_above_one_at_the_top_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(loop.LoopError):
        loop.margins(freq, 1e9 / (1 + 1j * freq / 100))


def test_non_finite_gain_fails():
    freq = np.logspace(0, 6, 61)
    gain = 100 / (1 + 1j * freq / 100)
    gain[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.margins(freq, gain)


# PROBE AND FILES

NETLIST = """\
.subckt other a b
xmfollow a b a gnd sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias_dac vcc feed vbe
xmfollow reference feed vbe gnd sg13_lv_nmos w=20u l=1u
xccomp feed gnd cap_cmim w=26u l=26u
.ends bias_dac
"""


def test_break_moves_only_the_named_terminal_in_the_named_subcircuit():
    probed, driver = loop.insert_break(NETLIST, "bias_dac", "xmfollow", 2)
    assert driver == "feed"
    lines = probed.splitlines()
    assert "xmfollow a b a gnd sg13_lv_nmos w=1u l=1u" in lines
    assert "xmfollow reference loopgate vbe gnd sg13_lv_nmos w=20u l=1u" in lines
    assert "vloopbreak loopgate feed dc 0 ac 0" in lines
    assert "iloopinject 0 feed dc 0 ac 0" in lines
    assert lines.index("vloopbreak loopgate feed dc 0 ac 0") < lines.index(".ends bias_dac")


@pytest.mark.parametrize("subckt, device, terminal", [
    ("bias_dac", "xmissing", 2),
    ("nosuch", "xmfollow", 2),
    ("bias_dac", "xmfollow", 6),
    ("bias_dac", "xmfollow", 0),
    ("bias_dac", "xccomp", 2),
])
def test_break_refuses_a_wrong_place(subckt, device, terminal):
    with pytest.raises(loop.LoopError):
        loop.insert_break(NETLIST, subckt, device, terminal)


def test_device_twice_in_the_subcircuit_fails():
    doubled = NETLIST.replace("xccomp", "xmfollow")
    with pytest.raises(loop.LoopError):
        loop.insert_break(doubled, "bias_dac", "xmfollow", 2)


def test_garbled_or_short_sweep_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\nnot a number\n")
    with pytest.raises(loop.LoopError):
        loop.read_complex(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1 0.5 0.1\n2 0.4 0.1\n")
    with pytest.raises(loop.LoopError):
        loop.read_complex(short, 1)
    with pytest.raises(loop.LoopError):
        loop.read_complex(tmp_path / "missing.txt", 1)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.simulate("broken deck\nr1 a 0\n.control\nac dec 10 1 1k\nquit\n.endc\n.end\n", tmp_path)
