import pytest

from sucra import antenna
from sucra.antenna import AntennaError, Violation

CLEAN = """Extracting sucra_core into sucra_core.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
antennacheck finished.
ANTENNA FEEDBACK 0
ANTENNA DONE
"""


def violation(cell, plane, ratio):
    return (f"Cell: {cell}\nAntenna violation detected at plane {plane}\n"
            f"Effective antenna ratio {ratio} > limit 400\n"
            "Gate rect (2198 7505) to (2228 7589)\nAntenna rect (-8412 8926) to (8412 8938)\n")


def log(*violations, feedback=None):
    count = feedback if feedback is not None else 7 * len(violations)
    return ("Running antenna checks.\n" + "".join(violations) + "antennacheck finished.\n"
            f"ANTENNA FEEDBACK {count}\nANTENNA DONE\n")


# VIOLATIONS

def test_clean_run_has_no_violation():
    assert antenna.parse(CLEAN) == []


def test_violation_is_read_with_its_cell_plane_and_ratio():
    found = antenna.parse(log(violation("XMHOLD_1", "metal2", "966.071")))
    assert found == [Violation("XMHOLD_1", "metal2", 966.071, 400.0)]


def test_contact_plane_is_kept():
    found = antenna.parse(log(violation("XMDP1_1", "metal1 contact", "650")))
    assert found[0].plane == "metal1 contact"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_violation_comes_first_in_either_order(order):
    pieces = [violation("XMHOLD_1", "metal2", "966.1"), violation("XMDP1_1", "metal2", "649.6")]
    found = antenna.parse(log(*(pieces[i] for i in order)))
    assert [v.cell for v in found] == ["XMHOLD_1", "XMDP1_1"]
    assert found[0].ratio == pytest.approx(966.1)


# RUNS THAT CHECKED NOTHING

def test_missing_finish_fails():
    with pytest.raises(AntennaError, match="did not run"):
        antenna.parse(CLEAN.replace("antennacheck finished.\n", ""))


def test_script_error_fails():
    with pytest.raises(AntennaError, match="no cell"):
        antenna.parse("ANTENNA ERROR the GDS holds no cell sucra_core\n")


def test_crash_before_the_end_fails():
    with pytest.raises(AntennaError, match="stopped"):
        antenna.parse(CLEAN.replace("ANTENNA DONE\n", ""))


def test_missing_feedback_count_fails():
    with pytest.raises(AntennaError, match="feedback"):
        antenna.parse(CLEAN.replace("ANTENNA FEEDBACK 0\n", ""))


def test_feedback_without_printed_violation_fails():
    with pytest.raises(AntennaError, match="no violation printed"):
        antenna.parse(log(feedback=3))


def test_garbled_ratio_fails():
    garbled = violation("XMHOLD_1", "metal2", "966").replace("Effective antenna ratio 966 > limit 400",
                                                              "Effective antenna ratio")
    with pytest.raises(AntennaError, match="unread violation"):
        antenna.parse(log(garbled))


def test_empty_log_fails():
    with pytest.raises(AntennaError):
        antenna.parse("")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AntennaError, match="no GDS"):
        antenna.check("sucra_core", tmp_path / "sucra_core.gds", tmp_path / "run")


def test_extraction_without_devices_counts_none(tmp_path):
    (tmp_path / "empty.ext").write_text("tech sky130A\nnode \"a\" 0 0 0 0 m1 0 0\n")
    (tmp_path / "one.ext").write_text("device msubcircuit sky130_fd_pr__nfet_01v8 0 0 1 1\n")
    assert antenna.devices(tmp_path) == 1
