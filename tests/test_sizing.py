import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from sucra import sizing
from sucra.sizing import SizingError, SmallSignal, check_operating_points, crossover, pair, poles_and_zeros

SCHEMATIC = Path(__file__).resolve().parents[1] / "xschem" / "sucra_amp23.sch"


def two_pole_exact(a0, p1, p2):
    # |L| = 1 solved as a quadratic in f squared
    a = 1.0 / (p1 * p2) ** 2
    b = 1.0 / p1 ** 2 + 1.0 / p2 ** 2
    c = 1.0 - a0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180.0 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))


def two_stage(gm1, r1, c1, gm2, r2, c2):
    ckt = SmallSignal()
    ckt.conductance("fb", "0", sizing.DRIVE)
    ckt.transconductance("a", "0", "fb", "0", gm1)
    ckt.conductance("a", "0", 1.0 / r1)
    ckt.capacitor("a", "0", c1)
    ckt.transconductance("0", "out", "a", "0", gm2)
    ckt.conductance("out", "0", 1.0 / r2)
    ckt.capacitor("out", "0", c2)
    return ckt


# KNOWN LOOPS

@pytest.mark.parametrize("a0, p1, p2", [(1e4, 100.0, 2e6), (3e3, 1e3, 1e6), (1e5, 10.0, 5e5)])
def test_crossover_of_two_pole_loop(a0, p1, p2):
    freqs = np.logspace(0, 9, 9001)
    s = 2j * np.pi * freqs
    gain = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    ugf, pm = crossover(freqs, gain)
    exact_ugf, exact_pm = two_pole_exact(a0, p1, p2)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert pm == pytest.approx(exact_pm, abs=0.2)


def test_crossover_sees_a_right_half_plane_zero():
    freqs = np.logspace(0, 9, 9001)
    s = 2j * np.pi * freqs
    left = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 2e6)))
    right = left * (1 - s / (2 * np.pi * 3e6)) / (1 + s / (2 * np.pi * 3e6))
    _, pm_left = crossover(freqs, left)
    _, pm_right = crossover(freqs, right)
    ugf, _ = crossover(freqs, left)
    lag = 2 * math.degrees(math.atan(ugf / 3e6))
    assert pm_left - pm_right == pytest.approx(lag, abs=0.3)


def test_network_builds_the_two_stage_loop():
    gm1, r1, c1, gm2, r2, c2 = 20e-6, 10e6, 2e-12, 1e-3, 300e3, 50e-12
    ckt = two_stage(gm1, r1, c1, gm2, r2, c2)
    p1 = 1 / (2 * math.pi * r1 * c1)
    p2 = 1 / (2 * math.pi * r2 * c2)
    freqs = np.logspace(0, 9, 9001)
    ugf, pm = crossover(freqs, sizing.loop_gain(ckt, freqs))
    exact_ugf, exact_pm = two_pole_exact(gm1 * r1 * gm2 * r2, p1, p2)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert pm == pytest.approx(exact_pm, abs=0.2)
    assert sizing.loop_gain(ckt, 1e-3)[0].real == pytest.approx(gm1 * r1 * gm2 * r2, rel=1e-6)

    poles, zeros = poles_and_zeros(ckt)
    assert sorted(abs(poles)) == pytest.approx(sorted([p1, p2]), rel=1e-3)
    assert np.all(poles.real < 0)
    assert len(zeros) == 0


def test_zero_side_is_found():
    # A capacitor across a non-inverting second stage gives a left half-plane zero at gm2 / C.
    ckt = two_stage(20e-6, 10e6, 2e-12, 1e-3, 300e3, 50e-12)
    ckt.capacitor("a", "out", 1e-12)
    _, zeros = poles_and_zeros(ckt)
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(-1e-3 / 1e-12 / (2 * math.pi), rel=1e-3)

    # Across an inverting second stage the same capacitor gives the Miller zero in the right half-plane.
    ckt = SmallSignal()
    ckt.conductance("fb", "0", sizing.DRIVE)
    ckt.transconductance("0", "a", "fb", "0", 20e-6)
    ckt.conductance("a", "0", 1e-7)
    ckt.transconductance("out", "0", "a", "0", 1e-3)
    ckt.conductance("out", "0", 1 / 300e3)
    ckt.capacitor("a", "out", 1e-12)
    ckt.capacitor("out", "0", 50e-12)
    _, zeros = poles_and_zeros(ckt)
    assert zeros[0].real == pytest.approx(1e-3 / 1e-12 / (2 * math.pi), rel=1e-3)
    assert sizing.loop_gain(ckt, 1e-3)[0].real > 0


@pytest.mark.parametrize("order", [1, -1])
def test_pair_damping_and_magnitude(order):
    pole = 4e6 * complex(-math.cos(math.pi / 4), math.sin(math.pi / 4))
    faster = 9e6 * complex(-0.3, math.sqrt(1 - 0.09))
    poles = np.array([-20.0, pole, pole.conjugate(), faster, faster.conjugate()][::order])
    damping, magnitude = pair(poles, np.array([-3e9]), 0.8e6)
    assert damping == pytest.approx(1 / math.sqrt(2), abs=1e-9)
    assert magnitude == pytest.approx(4e6, rel=1e-9)


def test_pair_of_two_real_poles():
    damping, magnitude = pair(np.array([-20.0, -2e6, -8e6]), np.array([-3e9]), 1e6)
    assert damping == pytest.approx(10e6 / (2 * 4e6))
    assert magnitude == pytest.approx(4e6)


# SOLVED NETWORK

def test_solution_meets_its_targets():
    values = sizing.solve(sizing.OPERATING_POINTS["tt"])
    network = dict(values, gmf_scale=1.0)
    result = sizing.predict(sizing.OPERATING_POINTS["tt"], network)
    assert result["gbw"] == pytest.approx(sizing.GBW_TARGET, rel=0.01)
    assert result["damping"] == pytest.approx(sizing.DAMPING_TARGET, abs=0.01)
    assert result["pair"] >= sizing.PAIR_RATIO_MIN * result["gbw"]
    assert result["pm"] > 60


def test_schematic_holds_the_printed_values():
    geometry = sizing.realize(sizing.solve(sizing.OPERATING_POINTS["tt"]))
    text = SCHEMATIC.read_text()

    def attribute(name, key):
        match = re.search(r"\{name=" + name + r" [^}]*?\b" + key + r"=([0-9.]+)", text)
        assert match, f"{name} has no {key} in {SCHEMATIC.name}"
        return float(match.group(1))

    assert attribute("RM1", "L") == geometry["rm1_length"]
    assert attribute("R2", "L") == geometry["r2_length"]
    assert attribute("CM1", "W") == attribute("CM1", "L") == geometry["cm1_side"]
    assert attribute("CM2", "W") == attribute("CM2", "L") == geometry["cm2_side"]
    assert attribute("MF", "W") == geometry["gmf_width"]


# GARBLED INPUT

def test_table_in_module_is_complete():
    check_operating_points(sizing.OPERATING_POINTS)


def test_missing_corner_fails():
    table = copy.deepcopy(sizing.OPERATING_POINTS)
    del table["ss_cold"]
    with pytest.raises(SizingError, match="no corner 'ss_cold'"):
        check_operating_points(table)


def test_missing_device_fails():
    table = copy.deepcopy(sizing.OPERATING_POINTS)
    del table["tt"]["a3_driver"]
    with pytest.raises(SizingError, match="'a3_driver' is missing"):
        check_operating_points(table)


@pytest.mark.parametrize("bad", [float("nan"), "3.4e-5", None, True])
def test_garbled_number_fails(bad):
    table = copy.deepcopy(sizing.OPERATING_POINTS)
    values = list(table["tt"]["input"])
    values[1] = bad
    table["tt"]["input"] = tuple(values)
    with pytest.raises(SizingError, match="'input'"):
        check_operating_points(table)


def test_short_entry_fails():
    table = copy.deepcopy(sizing.OPERATING_POINTS)
    table["ff_hot"]["feedforward"] = table["ff_hot"]["feedforward"][:10]
    with pytest.raises(SizingError, match="needs 22 numbers"):
        check_operating_points(table)


def test_loop_without_crossing_fails():
    freqs = np.logspace(0, 3, 31)
    with pytest.raises(SizingError, match="never falls to unity"):
        crossover(freqs, 1e6 / (1 + 1j * freqs / 1e6))
    with pytest.raises(SizingError, match="below unity"):
        crossover(freqs, 0.5 / (1 + 1j * freqs))


def test_unequal_arrays_fail():
    with pytest.raises(SizingError, match="equal length"):
        crossover(np.logspace(0, 3, 31), np.ones(30))
    with pytest.raises(SizingError, match="must rise"):
        crossover(np.logspace(3, 0, 31), 1e3 / np.logspace(0, 3, 31))
