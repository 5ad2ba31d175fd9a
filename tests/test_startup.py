import math

import numpy as np
import pytest

from sucra import bench
from sucra.measure import MeasureError
from sucra.ngspice import SimulationError
from sucra.trim import TrimResult

VDD = 1.8
TRIMMED = 1.0e-6
TAU = 1.0e-6


class StartBench:
    """Stands in for the startup deck in ngspice: IBTEST after EN or after a supply ramp."""

    def __init__(self, folder, settled=TRIMMED, delay_en=0.0, delay_ramp=0.0, drift=0.0):
        self.vdd = VDD
        self.folder = folder
        self.figures = {}
        self.params = {}
        self.runs = []
        self.trimmed = False
        self.settled = settled
        self.delay_en = delay_en
        self.delay_ramp = delay_ramp
        self.drift = drift

    def trim(self):
        self.trimmed = True
        return TrimResult(code=8, i_mid=TRIMMED, i_trim=TRIMMED, error_pct=0.0)

    def set(self, **params):
        self.params.update(params)

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")
        self.runs.append(dict(self.params))
        stop = bench._number(str(self.params["t_stop"]))
        ramp = bench._number(str(self.params["ramp"]))
        self.t = np.linspace(0.0, stop, 20001)
        if ramp > 0.0:
            self.supply = VDD * np.minimum(self.t / ramp, 1.0)
            start = ramp + self.delay_ramp
        else:
            self.supply = np.full_like(self.t, VDD)
            start = bench._number(str(self.params["t_en"])) + self.delay_en
        rise = 1.0 - np.exp(-np.maximum(self.t - start, 0.0) / TAU)
        self.ibtest = self.settled * rise * (1.0 + self.drift * self.t / stop)

    def time(self):
        return self.t

    def voltage(self, node):
        if node != "vdd_pin":
            raise SimulationError(f"no vector 'v({node})'")
        return self.supply

    def current(self, source):
        currents = {"vtester": -self.ibtest, "vref_src": np.zeros_like(self.t)}
        if source not in currents:
            raise SimulationError(f"no vector 'i({source})'")
        return currents[source]


# A first-order rise comes within 5% of its final value after ln 20 time constants.
RISE_US = TAU * math.log(20.0) * 1e6


def test_each_case_is_timed_to_the_long_run_current(tmp_path):
    start = StartBench(tmp_path, delay_ramp=2e-6)
    bench.startup(start)
    assert start.figures["t_start_en_us"] == pytest.approx(RISE_US, abs=0.02)
    assert start.figures["t_start_ramp_us"] == pytest.approx(2.0 + RISE_US, abs=0.02)
    assert start.figures["t_start_slow_ramp_us"] == pytest.approx(2.0 + RISE_US, abs=0.1)
    assert start.figures["i_settled_ua"] == pytest.approx(1.0, rel=1e-3)
    assert (tmp_path / "startup.npz").exists()


def test_tester_holds_ibtest_in_every_case(tmp_path):
    start = StartBench(tmp_path)
    bench.startup(start)
    assert len(start.runs) == 3
    assert all(run["tester"] == 1 for run in start.runs)
    assert [bench._number(str(run["ramp"])) for run in start.runs] == [0.0, 20e-6, bench.SUPPLY_RAMP]


@pytest.mark.parametrize("delay_en, delay_ramp, slowest", [(5e-6, 1e-6, ["en"]), (1e-6, 5e-6, ["ramp", "slow_ramp"])])
def test_worst_case_is_the_slowest_in_either_order(tmp_path, delay_en, delay_ramp, slowest):
    start = StartBench(tmp_path, delay_en=delay_en, delay_ramp=delay_ramp)
    bench.startup(start)
    worst = max(start.figures[f"t_start_{name}_us"] for name in slowest)
    assert start.figures["t_start_us"] == worst
    assert start.figures["t_start_us"] == pytest.approx(5.0 + RISE_US, abs=0.1)


def test_ptat_current_away_from_the_trim_passes(tmp_path):
    start = StartBench(tmp_path, settled=0.78 * TRIMMED)
    bench.startup(start)
    assert start.figures["i_settled_ua"] == pytest.approx(0.78, rel=1e-3)
    assert start.figures["t_start_en_us"] == pytest.approx(RISE_US, abs=0.02)


# BIAS FAULTS

@pytest.mark.parametrize("settled", [1e-12, 0.0, 0.5 * TRIMMED, 1.4 * TRIMMED])
def test_bias_stuck_or_in_a_wrong_state_fails(tmp_path, settled):
    with pytest.raises(SimulationError, match="did not start or settled in a wrong state"):
        bench.startup(StartBench(tmp_path, settled=settled))


def test_bias_that_never_leaves_zero_fails_in_the_model_bench_too(tmp_path):
    start = StartBench(tmp_path, delay_en=1.0)
    start.trim()
    with pytest.raises(SimulationError, match="did not start"):
        bench.bias_reference(start, TRIMMED)


def test_bias_still_moving_fails(tmp_path):
    with pytest.raises(SimulationError, match="moves"):
        bench.startup(StartBench(tmp_path, drift=0.05))


def test_ramp_that_ends_before_the_current_settles_fails(tmp_path):
    with pytest.raises(MeasureError, match="never settles"):
        bench.startup(StartBench(tmp_path, delay_ramp=bench.START_AFTER_RAMP))


def test_supply_that_does_not_ramp_fails(tmp_path):
    class Flat(StartBench):
        def voltage(self, node):
            return np.full_like(self.t, VDD)

    with pytest.raises(SimulationError, match="does not ramp"):
        bench.startup(Flat(tmp_path))


def test_missing_current_fails(tmp_path):
    class Unsaved(StartBench):
        def current(self, source):
            raise SimulationError(f"no vector 'i({source})'")

    with pytest.raises(SimulationError, match="vtester"):
        bench.startup(Unsaved(tmp_path))
