import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def worst(currents, tmp_path):
    """iq_ma as the start-up bench's worst-case pick prints it, for the given case currents."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    values = "\n".join(f"let startup_iq[{k}] = {value}" for k, value in enumerate(currents))
    deck = tmp_path / "worst.sp"
    deck.write_text(
        "start-up worst case\n"
        "r1 a 0 1k\n"
        ".control\n"
        f"let startup_iq = vector({len(currents)})\n"
        f"{values}\n"
        f".include {ROOT / 'benches' / 'startup_worst.inc'}\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("iq_ma =")]
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


@pytest.mark.parametrize("currents, expected", [
    ([14.2, 16.5, 13.1, 12.0], 16.5),
    ([12.0, 13.1, 16.5, 14.2], 16.5),
    ([14.2, 11.0, 13.1, 16.5], 11.0),
    ([16.5, 13.1, 11.0, 14.2], 11.0),
    ([0.0, 14.0, 14.0, 14.0], 0.0),
])
def test_case_farthest_from_target_in_either_order(currents, expected, tmp_path):
    assert worst(currents, tmp_path) == pytest.approx(expected)
