import re

import numpy as np
import pytest

from sucra import bench
from sucra.measure import MeasureError
from sucra.ngspice import SimulationError

VDD = 1.8
FINAL = 0.5
STEP_DELAY = 20e-6


class RampBench:
    """Stands in for a finished ngspice run of the wakeup_ramp deck."""

    def __init__(self, folder, supply=None, output=None):
        self.vdd = VDD
        self.folder = folder
        self.deck = bench.ROOT / "benches" / "wakeup_ramp.sp"
        self.defaults = {"vin": "5m", "chop": "1", "hold_phase": "1", "ramp": "0"}
        self.figures = {}
        self.params = {}
        self.trimmed = False
        self.t = np.linspace(0.0, bench.SUPPLY_RAMP + 400e-6, 14001)
        self.supply = supply if supply is not None else VDD * np.minimum(self.t / bench.SUPPLY_RAMP, 1.0)
        self.output = output if output is not None else step(self.t, bench.SUPPLY_RAMP + STEP_DELAY)

    def trim(self):
        self.trimmed = True

    def set(self, **params):
        self.params.update(params)

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")

    def time(self):
        return self.t

    def voltage(self, node):
        vectors = {"out": VDD / 2 + self.output, "vref": np.full_like(self.t, VDD / 2),
                   "vdd_pin": self.supply, "xsucra.xamp.ready": self.supply,
                   "xsucra.xamp.x1": np.full_like(self.t, 0.8)}
        if node not in vectors:
            raise SimulationError(f"no vector 'v({node})'")
        return vectors[node]


def step(t, at):
    return np.where(t >= at, FINAL, 0.0)


# START TIME

def test_wake_time_counts_from_the_supply_reaching_its_final_value(tmp_path):
    ramp = RampBench(tmp_path)
    bench.wakeup_ramp(ramp)

    # A step's period average is within 0.5% once 99.5% of a period has passed.
    expected = (STEP_DELAY + 0.995 * bench.PERIOD) * 1e6
    assert ramp.figures["t_wake_ramp_us"] == pytest.approx(expected, abs=0.2)
    assert ramp.figures["gain"] == pytest.approx(FINAL / 5e-3, rel=1e-9)
    assert bench._number(ramp.params["ramp"]) == pytest.approx(bench.SUPPLY_RAMP, rel=1e-12)
    assert (tmp_path / "wakeup_ramp.npz").exists()


def test_a_later_step_gives_a_later_wake_time(tmp_path):
    early = RampBench(tmp_path)
    late = RampBench(tmp_path, output=step(early.t, bench.SUPPLY_RAMP + 3 * STEP_DELAY))
    bench.wakeup_ramp(early)
    bench.wakeup_ramp(late)
    assert late.figures["t_wake_ramp_us"] - early.figures["t_wake_ramp_us"] == pytest.approx(
        2 * STEP_DELAY * 1e6, abs=0.2)


def test_ramp_is_whole_chop_periods():
    periods = bench.SUPPLY_RAMP / bench.PERIOD
    assert periods >= 1
    assert periods == pytest.approx(round(periods), abs=1e-9)


@pytest.mark.parametrize("deck", ["wakeup_ramp", "startup"])
def test_deck_ramps_vref_with_the_supplies(deck):
    text = (bench.ROOT / "benches" / f"{deck}.sp").read_text()
    assert re.search(r"^\.param supply_ramp=\{ramp\}", text, re.MULTILINE)
    assert bench._deck_params(text)["ramp"] == "0"
    assert deck in bench.RECIPES


# SUPPLIES THAT DID NOT RAMP

def test_supply_already_final_fails(tmp_path):
    ramp = RampBench(tmp_path)
    ramp.supply = np.full_like(ramp.t, VDD)
    with pytest.raises(SimulationError, match="does not ramp"):
        bench.wakeup_ramp(ramp)


def test_supply_falling_instead_of_rising_fails(tmp_path):
    ramp = RampBench(tmp_path)
    ramp.supply = VDD * np.maximum(1.0 - ramp.t / bench.SUPPLY_RAMP, 0.0)
    with pytest.raises(SimulationError, match="does not ramp"):
        bench.wakeup_ramp(ramp)


def test_supply_short_of_its_final_value_fails(tmp_path):
    ramp = RampBench(tmp_path)
    ramp.supply = 0.9 * ramp.supply
    with pytest.raises(SimulationError, match="does not ramp"):
        bench.wakeup_ramp(ramp)


# GARBLED RUNS

def test_record_ending_early_fails(tmp_path):
    ramp = RampBench(tmp_path)
    keep = ramp.t <= bench.SUPPLY_RAMP + 300e-6
    ramp.t, ramp.supply, ramp.output = ramp.t[keep], ramp.supply[keep], ramp.output[keep]
    with pytest.raises(MeasureError, match="outside the record"):
        bench.wakeup_ramp(ramp)


def test_output_that_never_settles_fails(tmp_path):
    ramp = RampBench(tmp_path)
    ramp.output = FINAL * np.sign(np.sin(2 * np.pi * ramp.t / 170e-6))
    with pytest.raises(MeasureError):
        bench.wakeup_ramp(ramp)


def test_deck_without_input_fails(tmp_path):
    ramp = RampBench(tmp_path)
    del ramp.defaults["vin"]
    with pytest.raises(SimulationError, match="sets no vin"):
        bench.wakeup_ramp(ramp)


def test_missing_vector_fails(tmp_path):
    class Unsaved(RampBench):
        def voltage(self, node):
            if node == "vdd_pin":
                raise SimulationError("no vector 'v(vdd_pin)'")
            return super().voltage(node)

    with pytest.raises(SimulationError, match="vdd_pin"):
        bench.wakeup_ramp(Unsaved(tmp_path))


def test_nan_in_the_output_fails(tmp_path):
    ramp = RampBench(tmp_path)
    ramp.output = ramp.output.copy()
    ramp.output[9000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        bench.wakeup_ramp(ramp)
