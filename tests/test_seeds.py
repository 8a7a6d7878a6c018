import pytest

from alyribbonamp import seeds
from alyribbonamp.measure import MeasurementError


def write_run(folder, name, code=16, iq=14.0, ratio=2.0, rail=0, extra=""):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"note: x\ncode = {code}\ntrim_rail = {rail}\niq_ma = {iq}\n"
                                 f"stage_replica_ratio = {ratio}\n{extra}")


def test_mean_and_sigma_of_a_known_set(tmp_path):
    for index, iq in enumerate((13.0, 14.0, 15.0), start=1):
        write_run(tmp_path, f"ff_hot_sample_{index}", code=10 + index, iq=iq)
    write_run(tmp_path, "ff_hot", iq=99.0)
    runs = seeds.collect(tmp_path)
    assert list(runs) == ["ff_hot"] and len(runs["ff_hot"]) == 3
    lines = seeds.summary(runs["ff_hot"])
    assert lines[1] == "codes 11:1 12:1 13:1"
    assert "iq_ma mean 14.0000 mA, sigma 1.0000 mA" in lines[2]
    assert "mean - 3 sigma 11.0000, mean + 3 sigma 17.0000" in lines[2]


def test_corners_with_an_at_value_stay_apart(tmp_path):
    write_run(tmp_path, "ff_hot_vdd_1.08_sample_1", iq=13.0)
    write_run(tmp_path, "ff_hot_vdd_1.08_sample_2", iq=15.0)
    write_run(tmp_path, "ff_hot_sample_1", iq=14.0)
    write_run(tmp_path, "ff_hot_sample_2", iq=14.2)
    assert sorted(seeds.collect(tmp_path)) == ["ff_hot", "ff_hot_vdd_1.08"]


def test_rails_are_counted(tmp_path):
    write_run(tmp_path, "ss_hot_sample_1", code=31, rail=1)
    write_run(tmp_path, "ss_hot_sample_2", code=30)
    assert seeds.summary(seeds.collect(tmp_path)["ss_hot"])[0] == "samples 2, at a rail 1"


def test_a_run_without_its_current_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1")
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "run.log").write_text("code = 16\ntrim_rail = 0\n")
    with pytest.raises(MeasurementError, match="no iq_ma"):
        seeds.collect(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", iq="1.2.3")
    with pytest.raises(MeasurementError, match="not a number"):
        seeds.collect(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run logs"):
        seeds.collect(tmp_path)
