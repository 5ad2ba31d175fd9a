import pytest

from sucra import wakeup_curve
from sucra.wakeup_curve import CurveError

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_curve_per_corner_in_input_order(tmp_path):
    path = values(tmp_path, "wakeup,tt vin=5m,120.5,us,x\n"
                            "wakeup,tt vin=-5m,131.0,us,x\n"
                            "wakeup,ss_hot_low vin=1m,179.1,us,x\n"
                            "gain,tt vin=5m,99.9,,x\n"
                            "wakeup,tt vdd=1.62 vin=5m,150.0,us,x\n")
    curves = wakeup_curve.read(path)
    assert curves["tt"] == [(-5e-3, 131.0), (5e-3, 120.5)]
    assert curves["ss_hot_low"] == [(1e-3, 179.1)]


def test_garbled_wake_up_fails(tmp_path):
    with pytest.raises(CurveError):
        wakeup_curve.read(values(tmp_path, "wakeup,tt vin=5m,nan us,us,x\n"))


def test_garbled_input_fails(tmp_path):
    with pytest.raises(CurveError):
        wakeup_curve.read(values(tmp_path, "wakeup,tt vin=five,120,us,x\n"))


def test_run_without_a_sweep_fails(tmp_path):
    with pytest.raises(CurveError):
        wakeup_curve.read(values(tmp_path, "wakeup,tt,120,us,x\n"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(CurveError):
        wakeup_curve.read(tmp_path / "values.csv")


def test_table_and_picture(tmp_path):
    curves = {"tt": [(-1e-3, 140.0), (1e-3, 150.0)], "ss_hot_low": [(1e-3, 179.1)]}
    table, picture = tmp_path / "curve.md", tmp_path / "curve.png"
    wakeup_curve.write(curves, table, picture, "a test")
    text = table.read_text()
    assert "| -1 | 140.0 |  |" in text
    assert "| +1 | 150.0 | 179.1 |" in text
    assert picture.stat().st_size > 1000


def test_complete_sweep_passes():
    curves = {"tt": [(-1e-3, 140.0), (1e-3, 150.0)], "ss_hot_low": [(-1e-3, 170.0), (1e-3, 179.1)]}
    wakeup_curve.check_complete(curves, [-1e-3, 1e-3], ["tt", "ss_hot_low"])


def test_input_missing_at_one_corner_fails():
    curves = {"tt": [(-1e-3, 140.0), (1e-3, 150.0)], "ss_hot_low": [(1e-3, 179.1)]}
    with pytest.raises(CurveError):
        wakeup_curve.check_complete(curves, [-1e-3, 1e-3], ["tt", "ss_hot_low"])


def test_corner_missing_fails():
    with pytest.raises(CurveError):
        wakeup_curve.check_complete({"tt": [(1e-3, 150.0)]}, [1e-3], ["tt", "ss_hot_low"])
