import pytest

from alyribbonamp import datasheet
from alyribbonamp.measure import MeasurementError

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
vdd = 1.2
[[corner]]
name = "ss_hot"
vdd = 1.08
[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 6
unit = "dB"
[[spec]]
name = "iq"
figure = "trim.iq_ma"
min = 12.88
max = 15.12
unit = "mA"
[[spec]]
name = "power"
figure = "trim.pq_mw"
max = 60
corners = ["tt"]
"""


CONFIG = """
[library]
cells = ["stage", "bias"]
[[cell]]
name = "stage"
layout = "build/stage.gds"
[[bench]]
name = "sp"
deck = "benches/sp.sp"
[[bench]]
name = "trim"
command = "python3 trim.py"
cell = "bias"
"""


def write(tmp_path, values, limits_text=LIMITS):
    limits = tmp_path / "limits.toml"
    limits.write_text(limits_text)
    (tmp_path / "config.toml").write_text(CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + values)
    return path, limits


def make_table(path, limits):
    return datasheet.table(path, limits, limits.parent / "config.toml")


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_each_corner_in_its_column_and_the_samples_as_a_range(tmp_path):
    path, limits = write(tmp_path, "gain,tt,19.2,dB,extracted\ngain,ss_hot,5.5,dB,extracted\n"
                         "iq,tt sample 1,14.5,mA,schematic\niq,tt sample 2,13.1,mA,schematic\n"
                         "iq,ss_hot sample 1,14.0,mA,schematic\npower,tt,56.8,mW,schematic\n")
    table = rows(make_table(path, limits))
    assert table["gain"][3:5] == ["19.2", "5.5"]
    assert table["gain"][5] == "missed"
    assert table["iq"][3] == "13.1 to 14.5 (2)"
    assert table["iq"][5] == "met"
    assert table["power"][3:6] == ["56.8", "", "met"]


def test_a_limit_missed_in_either_order_is_missed(tmp_path):
    for values in ("iq,tt,16.0,mA,s\niq,ss_hot,14.0,mA,s\n", "iq,tt,14.0,mA,s\niq,ss_hot,12.0,mA,s\n"):
        path, limits = write(tmp_path, values)
        assert rows(make_table(path, limits))["iq"][5] == "missed"


def test_a_corner_without_a_value_is_not_run(tmp_path):
    path, limits = write(tmp_path, "gain,tt,19.2,dB,extracted\n")
    assert rows(make_table(path, limits))["gain"][4:6] == ["not run", "not run"]


def test_each_row_names_the_netlist_of_its_bench(tmp_path):
    path, limits = write(tmp_path, "gain,tt,19.2,dB,s\niq,tt,14.0,mA,s\n")
    table = rows(make_table(path, limits))
    assert table["gain"][-1].rstrip(" |") == "stage extracted, others schematic"
    assert table["iq"][-1].rstrip(" |") == "bias schematic"


def test_a_stretch_row_says_whether_it_was_met(tmp_path):
    stretch = LIMITS.replace('name = "gain"\nfigure = "sp.gain_db"', 'name = "gain"\nfigure = "sp.gain_db"\nstretch = true')
    for value, status in (("19.2", "stretch, met"), ("5.0", "stretch, missed")):
        path, limits = write(tmp_path, f"gain,tt,{value},dB,s\ngain,ss_hot,19.0,dB,s\n", stretch)
        assert rows(make_table(path, limits))["gain"][5] == status


def test_a_row_whose_bench_is_missing_fails(tmp_path):
    path, limits = write(tmp_path, "gain,tt,19.2,dB,s\n", LIMITS.replace("sp.gain_db", "drive.gain_db"))
    with pytest.raises(MeasurementError):
        make_table(path, limits)


def test_a_garbled_value_fails(tmp_path):
    path, limits = write(tmp_path, "gain,tt,nineteen,dB,extracted\n")
    with pytest.raises(MeasurementError):
        make_table(path, limits)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "values.csv")
