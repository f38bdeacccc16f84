"""Figures of the ctrl's flow from its reports: routing, antennas, slack at each corner and area."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from sopxo import ctrlnet

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sopxo_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATE_PCT = 5
LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class ReportError(RuntimeError):
    pass


def text(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    content = path.read_text(errors="replace")
    if not content.strip():
        raise ReportError(f"{path}: empty")
    return content


def figures(path, names):
    """The 'name = number' lines of one of the flow's own reports, each named once."""
    found = {}
    for number, line in enumerate(text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ReportError(f"{path}:{number}: {name} twice")
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


def route_drc(path):
    try:
        metrics = json.loads(text(path))
        value = metrics["detailedroute__route__drc_errors"]
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: detailedroute__route__drc_errors is {value!r}")
    return value


def slack(path):
    """Worst setup and hold slack at one corner, the gating checks of the clock gates included."""
    found = figures(path, ["derate_pct", "setup_slack_ns", "hold_slack_ns", "gate_setup_slack_ns",
                           "gate_hold_slack_ns"])
    if found["derate_pct"] != DERATE_PCT:
        raise ReportError(f"{path}: timed with a {found['derate_pct']} % derate, not {DERATE_PCT} %")
    return (min(found["setup_slack_ns"], found["gate_setup_slack_ns"]),
            min(found["hold_slack_ns"], found["gate_hold_slack_ns"]))


def report(work):
    work = Path(work)
    layout = figures(work / "sta" / "layout.rpt",
                     ["antenna_violations", "unrouted_nets", "cells", "core_area_um2", "die_area_um2"])
    try:
        opens = ctrlnet.open_nets(ctrlnet.read_spef(text(work / "results" / STAGE / "6_final.spef")))
    except ctrlnet.NetlistError as error:
        raise ReportError(f"6_final.spef: {error}") from None
    result = {"route_drc_violations": route_drc(work / "logs" / STAGE / "5_2_route.json"),
              "antenna_violations": int(layout["antenna_violations"]),
              "open_nets": int(layout["unrouted_nets"]) + len(opens)}
    for corner in CORNERS:
        setup, hold = slack(work / "sta" / f"{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["core_area_um2"] = layout["core_area_um2"]
    result["die_area_um2"] = layout["die_area_um2"]
    result["cells"] = int(layout["cells"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopxo.flowreport", description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder (default build/flow)")
    arguments = parser.parse_args(argv)
    try:
        result = report(arguments.work)
    except ReportError as error:
        print(f"sopxo.flowreport: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
