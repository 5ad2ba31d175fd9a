import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CORES = 2

# Worst over the slow and fast corners, since the flow loads both in one session.
FIGURES = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"

# REG TO REG
# The final report holds the worst path of each path group from register to register, with the
# reset synchroniser's recovery and removal checks in the group 'asynchronous'.
REG_TO_REG = {
    "reg_to_reg_setup_slack_ns": "finish report_checks -path_delay max reg to reg",
    "reg_to_reg_hold_slack_ns": "finish report_checks -path_delay min reg to reg",
}
_SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)")


class FlowError(Exception):
    pass


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # FRESH WORK FOLDER
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # STOCK FLOW
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish", "metadata-generate"]
    log = WORK / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with status {status}, see {log}\n{tail}")
    return WORK / "reports" / "sky130hd" / "sucra_ctrl" / "base"


def read_figures(metadata):
    if not metadata.exists():
        raise FlowError(f"the flow wrote no {metadata}")
    try:
        metrics = json.loads(metadata.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {metadata}: {error}") from None

    def number(key):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{metadata} has no number for {key} (found {value!r})")
        return value

    figures = {name: number(key) for name, key in FIGURES.items()}
    figures["violations"] = int(number(ROUTE_DRC)) + int(number(ANTENNA))
    return figures


def read_reg_to_reg(report):
    if not report.exists():
        raise FlowError(f"the flow wrote no {report}")
    lines = report.read_text(errors="replace").splitlines()
    figures = {}
    for name, title in REG_TO_REG.items():
        starts = [index for index, line in enumerate(lines) if line.strip() == title]
        if len(starts) != 1:
            raise FlowError(f"{report} has {len(starts)} sections '{title}', not one")

        # The section runs to the next rule of equals signs.
        section = []
        for line in lines[starts[0] + 1:]:
            if line.startswith("===="):
                break
            section.append(line)
        paths = sum(line.startswith("Startpoint:") for line in section)
        slacks = [float(found.group(1)) for found in map(_SLACK.fullmatch, (line.strip() for line in section)) if found]
        if paths == 0 or len(slacks) != paths:
            raise FlowError(f"'{title}' in {report} gives {paths} paths and {len(slacks)} slacks")
        figures[name] = min(slacks)
    return figures


def main():
    try:
        reports = run_flow()
        figures = read_figures(reports / "metadata.json")
        figures.update(read_reg_to_reg(reports / "6_finish.rpt"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns", *REG_TO_REG):
        print(f"{name} = {figures[name]:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
