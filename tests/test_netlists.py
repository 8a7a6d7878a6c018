import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["rc_stage", "bias_dac", "cb_bias", "isense"]
OWN = set(CELLS) | {"alyribbonamp", "alyribbonamp_core", "ribbon_coils", "balun_in", "balun_out"}


def cards(path):
    """Element cards with continuation lines joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def instances(path, model):
    return [line for line in cards(path) if line.lower().startswith("x") and re.search(rf"\s{model}\b", line)]


def size(line, model):
    """The model name and parameters of an instance card."""
    return line[re.search(rf"\s{model}\b", line).start() + 1:]


# BALLAST

def ballasted_instances(cell):
    """Each ballasted npn13G2 and its ballast card, matched on the base node."""
    path = ROOT / "cells" / f"{cell}.sp"
    resistors = {line.split()[1]: line for line in instances(path, "rppd")}
    found = []
    for device in instances(path, "npn13G2"):
        base = device.split()[2]
        if base in resistors and resistors[base].split()[2] == "vbce":
            found.append((device, resistors[base]))
    return found


@pytest.mark.parametrize("cell, count", [("rc_stage", 56), ("bias_dac", 4)])
def test_every_emitter_of_the_mirror_has_its_own_ballast(cell, count):
    assert len(ballasted_instances(cell)) == count


def test_ballasts_are_equal_in_stage_replica_and_diode():
    sizes = {size(resistor, "rppd") for cell in ("rc_stage", "bias_dac") for _, resistor in ballasted_instances(cell)}
    assert len(sizes) == 1, sizes


def test_bias_benches_load_vbce_with_the_same_ballast():
    design = size(ballasted_instances("rc_stage")[0][1], "rppd")
    loads = [line for line in instances(ROOT / "benches" / "vbce_load.inc", "rppd") if line.split()[2] == "vbce"]
    assert len(loads) == 56
    assert {size(line, "rppd") for line in loads} == {design}


def test_mirrored_devices_share_one_size():
    sizes = {size(device, "npn13G2") for cell in ("rc_stage", "bias_dac") for device, _ in ballasted_instances(cell)}
    assert sizes == {"npn13G2 Nx=1"}


# KIT RULES

@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "design").glob("*.sp")))
def test_no_multiplier_on_own_subcircuits(path):
    for line in cards(path):
        words = line.split()
        if line.lower().startswith("x") and any(word in OWN for word in words):
            assert not any(word.lower().startswith("m=") for word in words), line


@pytest.mark.parametrize("cell", CELLS)
def test_mos_carry_junction_areas(cell):
    for line in cards(ROOT / "cells" / f"{cell}.sp"):
        if re.search(r"\ssg13_[lh]v_[np]mos\b", line):
            for key in ("as=", "ad=", "ps=", "pd="):
                assert key in line, line


# COMPARATOR

def device(cell, name):
    """The parameters of one instance card as a dict."""
    for line in cards(ROOT / "cells" / f"{cell}.sp"):
        words = line.split()
        if words[0] == name:
            return dict(word.split("=", 1) for word in words if "=" in word)
    raise AssertionError(f"{name} not found in {cell}")


def microns(text):
    return float(text.rstrip("u"))


def test_gain_stage_runs_at_the_mirror_density():
    mirror, stage = device("isense", "xm3"), device("isense", "xm5")
    assert stage["l"] == mirror["l"]
    assert microns(stage["w"]) / int(stage["ng"]) == microns(mirror["w"]) / int(mirror["ng"])


def test_sinks_are_whole_units():
    unit = device("isense", "xmb")
    for name in ("xm6", "xmt1", "xmt2", "xmt3", "xmt4"):
        sink = device("isense", name)
        assert sink["l"] == unit["l"], name
        assert microns(sink["w"]) / int(sink["ng"]) == microns(unit["w"]), name


def test_settle_bench_adds_no_source():
    text = (ROOT / "benches" / "cmp_settle.sp").read_text()
    netlist = text.split(".control")[0].splitlines()[1:]
    lines = [line for line in netlist if line.strip() and not line.startswith("*")]
    assert ".include benches/harness.inc" in lines
    assert not [line for line in lines if line[0].lower() in "vibefghsw"]
