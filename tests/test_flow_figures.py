import json

import pytest

from alyribbonamp import flow_figures
from alyribbonamp.measure import MeasurementError

DRC_LOG = """Memory Usage (419908K) : KLayout DRC run for tables 'main' completed in 4.46 seconds
INFO    | Completed running Sg13g2_maximal checks.
"""

ITEM = """  <item>
   <tags />
   <category>'M1.a'</category>
   <cell>sar_trim</cell>
   <visited>false</visited>
   <multiplicity>{multiplicity}</multiplicity>
   <values>
    <value>edge-pair: (0,0;0,5)|(0.1,5;0.1,0)</value>
   </values>
  </item>
"""


def lyrdb(path, multiplicities):
    """A report database in the form that the kit's run_drc.py merges."""
    items = "".join(ITEM.format(multiplicity=value) for value in multiplicities)
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <top-cell>sar_trim</top-cell>\n"
                    f" <categories>\n </categories>\n <cells>\n </cells>\n <items>\n{items} </items>\n</report-database>\n")
    return path


def flow_work(folder, slow=(80.0, 0.2), fast=(90.0, 0.1), routing=0, multiplicities=()):
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / f"timing_{corner}.log").write_text(
            f"Startpoint: x\nsetup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\nendpoints = 23\n")
    (folder / "drc.log").write_text(DRC_LOG)
    (folder / "drc").mkdir()
    lyrdb(folder / "drc" / "6_final_sar_trim_full.lyrdb", multiplicities)
    logs = folder / "orfs" / "logs" / flow_figures.PLATFORM_PATH
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 33,
                                                    "detailedroute__route__drc_errors": routing}))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 145,
                                                   "finish__design__instance__area__stdcell": 2424.04}))
    return folder


def test_named_value():
    assert flow_figures.named_value("a = 1\nsetup_slack_ns = -0.25\n", "setup_slack_ns") == -0.25


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 1\nsetup_slack_ns = 2\n", "setup_slack_ns = INF\n",
                                  "setup_slack_ns = 1.2.3\n", "setup_slack_ns = nan\n"])
def test_named_value_refuses(text):
    with pytest.raises(MeasurementError):
        flow_figures.named_value(text, "setup_slack_ns")


@pytest.mark.parametrize("slow, fast, corner", [(0.3, -0.1, "fast"), (-0.1, 0.3, "slow")])
def test_worst_in_both_orders(slow, fast, corner):
    assert flow_figures.worst({"slow": slow, "fast": fast}) == (-0.1, corner)


def test_drc_markers_count_multiplicity(tmp_path):
    assert flow_figures.drc_markers([lyrdb(tmp_path / "a.lyrdb", [1, 1])]) == 2
    assert flow_figures.drc_markers([lyrdb(tmp_path / "b.lyrdb", [1, 3]), tmp_path / "a.lyrdb"]) == 6
    assert flow_figures.drc_markers([lyrdb(tmp_path / "c.lyrdb", [])]) == 0


def test_drc_markers_refuse(tmp_path):
    with pytest.raises(MeasurementError):
        flow_figures.drc_markers([])
    with pytest.raises(MeasurementError):
        flow_figures.drc_markers([tmp_path / "missing.lyrdb"])
    truncated = tmp_path / "cut.lyrdb"
    truncated.write_text(lyrdb(tmp_path / "whole.lyrdb", [1]).read_text()[:200])
    with pytest.raises(MeasurementError):
        flow_figures.drc_markers([truncated])
    other = tmp_path / "other.lyrdb"
    other.write_text("<report>\n <items>\n </items>\n</report>\n")
    with pytest.raises(MeasurementError):
        flow_figures.drc_markers([other])


def test_drc_log_needs_both_parts():
    flow_figures.drc_completed(DRC_LOG)
    for line in DRC_LOG.splitlines():
        with pytest.raises(MeasurementError):
            flow_figures.drc_completed(DRC_LOG.replace(line, ""))


def test_figures(tmp_path):
    found = flow_figures.figures(flow_work(tmp_path, slow=(80.0, 0.25), fast=(90.0, 0.125), routing=2,
                                           multiplicities=[1, 1, 1]))
    assert found["setup_slack_ns"] == 80.0
    assert found["hold_slack_ns"] == 0.125
    assert found["setup_slack_fast_ns"] == 90.0
    assert (found["route_violations"], found["drc_markers"], found["violations"]) == (2, 3, 5)
    assert (found["cells"], found["area_um2"]) == (145, 2424.04)


def test_figures_refuse_a_missing_report(tmp_path):
    work = flow_work(tmp_path)
    (work / "orfs" / "logs" / flow_figures.PLATFORM_PATH / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors__iter:0": 33}))
    with pytest.raises(MeasurementError):
        flow_figures.figures(work)


def test_figures_refuse_a_missing_corner(tmp_path):
    work = flow_work(tmp_path)
    (work / "timing_fast.log").unlink()
    with pytest.raises(MeasurementError):
        flow_figures.figures(work)


def test_main_prints_figures(tmp_path, capsys):
    assert flow_figures.main([str(flow_work(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "violations = 0\n" in printed and "hold_slack_ns = 0.1\n" in printed
    (tmp_path / "drc.log").write_text("")
    assert flow_figures.main([str(tmp_path)]) == 1
    assert "violations" not in capsys.readouterr().out
