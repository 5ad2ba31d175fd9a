import json
import math
import os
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
    return WORK / "reports" / "sky130hd" / "sucra_ctrl" / "base" / "metadata.json"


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


def main():
    try:
        figures = read_figures(run_flow())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
