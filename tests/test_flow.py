import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

RULE = "=" * 74
DASHES = "-" * 74


def path_text(start, end, slack, status="MET"):
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by CK1)
Endpoint: {end} (rising edge-triggered flip-flop clocked by CK1)
Path Group: CK1

  Delay    Time   Description
---------------------------------------------------------
           3.71   data arrival time
---------------------------------------------------------
{slack:>15}   slack ({status})

"""


def report_text(setup, hold):
    sections = [f"{RULE}\nfinish report_worst_slack\n{DASHES}\nworst slack max 39996.41\n"]
    for title, paths in (("max", setup), ("min", hold)):
        body = "".join(path_text(f"a{index}", f"b{index}", *entry) for index, entry in enumerate(paths))
        sections.append(f"{RULE}\nfinish report_checks -path_delay {title} reg to reg\n{DASHES}\n{body}")
    sections.append(f"{RULE}\nfinish critical path delay\n{DASHES}\n3.71\n")
    return "".join(sections)


def write_report(tmp_path, text):
    path = tmp_path / "6_finish.rpt"
    path.write_text(text)
    return path


# REG TO REG

@pytest.mark.parametrize("setup, hold", [
    ([("49997.58",), ("12.50",)], [("0.42",), ("0.17",)]),
    ([("12.50",), ("49997.58",)], [("0.17",), ("0.42",)]),
], ids=["worst_last", "worst_first"])
def test_reg_to_reg_takes_the_worst_path_of_each_section(tmp_path, setup, hold):
    figures = flow.read_reg_to_reg(write_report(tmp_path, report_text(setup, hold)))
    assert figures == {"reg_to_reg_setup_slack_ns": 12.5, "reg_to_reg_hold_slack_ns": 0.17}


def test_violated_slack_reads_negative(tmp_path):
    text = report_text([("3.00",)], [("0.42",), ("-0.05", "VIOLATED")])
    assert flow.read_reg_to_reg(write_report(tmp_path, text))["reg_to_reg_hold_slack_ns"] == -0.05


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.read_reg_to_reg(tmp_path / "6_finish.rpt")


@pytest.mark.parametrize("text", [
    report_text([("3.00",)], [("0.42",)]).replace("path_delay min reg to reg", "path_delay min"),
    report_text([("3.00",)], [("0.42",)]) + f"{RULE}\nfinish report_checks -path_delay max reg to reg\n",
    report_text([("3.00",)], []),
    report_text([("3.00",)], [("0.42",)]).replace("0.42   slack", "n/a   slack"),
], ids=["no_section", "two_sections", "no_path", "garbled_slack"])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_reg_to_reg(write_report(tmp_path, text))


# METADATA

METRICS = {"finish__timing__setup__ws": 39996.4, "finish__timing__hold__ws": 0.17,
           "detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}


def test_metadata_figures(tmp_path):
    path = tmp_path / "metadata.json"
    path.write_text(json.dumps(METRICS))
    assert flow.read_figures(path) == {"setup_slack_ns": 39996.4, "hold_slack_ns": 0.17, "violations": 3}


@pytest.mark.parametrize("change", [{"finish__timing__hold__ws": None}, {"finish__timing__setup__ws": "ERR"},
                                    {"detailedroute__route__drc_errors": True}])
def test_metadata_without_a_number_fails(tmp_path, change):
    path = tmp_path / "metadata.json"
    path.write_text(json.dumps({**METRICS, **change}))
    with pytest.raises(flow.FlowError, match="no number"):
        flow.read_figures(path)
