import shutil
from pathlib import Path

import pytest

from sopxo import flowreport

CASES = Path(__file__).parent / "cases"
WORK = CASES / "flow_work"


def copy(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(WORK, work)
    return work


def test_known_figures(capsys):
    assert flowreport.main(["--work", str(WORK)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "route_drc_violations": "3",
        "antenna_violations": "2",
        "open_nets": "2",
        "setup_slack_slow_ns": "-0.1234",
        "hold_slack_slow_ns": "0.0500",
        "setup_slack_fast_ns": "4.4000",
        "hold_slack_fast_ns": "0.1600",
        "core_area_um2": "1689.1200",
        "die_area_um2": "2105.8900",
        "cells": "55",
    }


def test_open_net_from_the_parasitics():
    result = flowreport.report(WORK)
    # one unrouted net in the layout report, and sync[1] whose pin on hold1 has no resistor to the rest
    assert result["open_nets"] == 2


@pytest.mark.parametrize("report", ["sta/fast.rpt", "sta/layout.rpt",
                                    "logs/sky130hd/sopxo_ctrl/base/5_2_route.json",
                                    "results/sky130hd/sopxo_ctrl/base/6_final.spef"])
def test_missing_report_fails(tmp_path, capsys, report):
    work = copy(tmp_path)
    (work / report).unlink()
    assert flowreport.main(["--work", str(work)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_empty_report_fails(tmp_path, capsys):
    work = copy(tmp_path)
    (work / "sta" / "layout.rpt").write_text("\n")
    assert flowreport.main(["--work", str(work)]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("report, old, new, message", [
    ("sta/slow.rpt", "setup_slack_ns = -0.1234", "setup_slack_ns = about -0.1", "cannot read"),
    ("sta/slow.rpt", "derate_pct = 5.0", "derate_pct = 0.0", "derate"),
    ("sta/fast.rpt", "gate_hold_slack_ns = 0.7000\n", "", "no gate_hold_slack_ns"),
    ("sta/layout.rpt", "cells = 55", "cells = 55\ncells = 56", "twice"),
    ("logs/sky130hd/sopxo_ctrl/base/5_2_route.json", '"detailedroute__route__drc_errors": 3,', "", "no detailedroute"),
    ("logs/sky130hd/sopxo_ctrl/base/5_2_route.json", "{", "", "cannot read"),
    ("results/sky130hd/sopxo_ctrl/base/6_final.spef", "*RES\n1 *5:Q", "*RESISTORS\n1 *5:Q", "cannot read"),
])
def test_garbled_report_fails(tmp_path, capsys, report, old, new, message):
    work = copy(tmp_path)
    path = work / report
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert flowreport.main(["--work", str(work)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
