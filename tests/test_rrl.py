import math

import numpy as np
import pytest

from sucra import held_state, measure, rrl_sizing
from sucra.measure import MeasureError

PERIOD = 50e-6


def decaying_triangle(t, start, first, factor, period=PERIOD):
    """A triangle of first peak to peak through zero at each period's start, falling by factor a period from start."""
    phase = (t / period + 0.25) % 1.0
    shape = 1.0 - 2.0 * np.abs(2.0 * phase - 1.0)
    periods = np.floor((t - start) / period)
    size = np.where(t < start, first, first * (1.0 - factor) ** periods)
    return 0.5 * size * shape


# RIPPLE PER PERIOD

def test_ripple_per_period_of_decaying_triangle():
    t = np.linspace(0.0, 20 * PERIOD, 40001)
    s = decaying_triangle(t, 2 * PERIOD, 0.1, 0.2)
    steps = measure.ripple_per_period(t, s, 2 * PERIOD, 6, period=PERIOD)
    assert steps == pytest.approx([0.1 * 0.8 ** k for k in range(6)], rel=2e-3)


def test_ripple_per_period_needs_a_period():
    t = np.linspace(0.0, 4 * PERIOD, 401)
    with pytest.raises(MeasureError):
        measure.ripple_per_period(t, np.zeros_like(t), 0.0, 0, period=PERIOD)


# DECAY FACTOR

@pytest.mark.parametrize("factor", [0.1, 0.25])
def test_decay_factor_of_geometric_sequence(factor):
    values = 0.12 * (1.0 - factor) ** np.arange(10)
    assert measure.decay_factor(values, 1e-3) == pytest.approx(factor, rel=1e-9)


def test_decay_factor_stops_at_floor():
    values = np.concatenate((0.1 * 0.8 ** np.arange(6), [0.002, 0.004, 0.003]))
    assert measure.decay_factor(values, 0.01) == pytest.approx(0.2, rel=1e-9)


def test_decay_factor_of_growth_is_negative():
    values = 0.01 * 1.1 ** np.arange(8)
    assert measure.decay_factor(values, 1e-3) == pytest.approx(-0.1, rel=1e-9)


@pytest.mark.parametrize("values", [[0.1, 0.08], [0.1, 0.001, 0.0005, 0.0001], [0.1, float("nan"), 0.05, 0.02]])
def test_decay_factor_refuses_short_or_garbled(values):
    with pytest.raises(MeasureError):
        measure.decay_factor(values, 0.01)


# RISING EDGES

def test_rising_edges_finds_each_rise_and_no_fall():
    t = np.linspace(0.0, 9.5, 9501)
    x = np.where((t % 4.0) < 2.0, 0.0, 1.0)
    x[t < 1.0] = 0.0
    edges = measure.rising_edges(t, x, 0.5)
    assert edges == pytest.approx([2.0, 6.0], abs=2e-3)


def test_rising_edges_of_flat_signal_fail():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.rising_edges(t, np.ones_like(t), 0.5)


# HELD STATE

KIT = """
.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ jss = 1E-3 jsws = 1E-10 njs = 1.0 xtis = 2 tnom = 30
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
+ jss = 9E-3 jsws = 9E-10 njs = 1.0 xtis = 2 tnom = 30
.model pshort_model.0 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ jss = 2E-3 jsws = 2E-10 njs = 1.0 xtis = 2 tnom = 30
"""

NETLIST = """.subckt sucra_rrl VDD VSS CORRP XP
XMNA CORRP G VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMPA CORRP GB VREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMNB XP G VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XCIP CORRP XP sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCIP2 CORRP XP sky130_fd_pr__cap_mim_m3_2 W=25 L=50 MF=1 m=1
.ends
"""


def test_saturation_current_at_nominal_temperature():
    entry = held_state.model_bins(KIT, "nshort_model")[0]
    area, perimeter = 0.42 * 0.29, 2 * (0.42 + 0.29)
    expected = 1e-3 * area * 1e-12 + 1e-10 * perimeter * 1e-6
    assert held_state.saturation_current(entry, area, perimeter, 30.0) == pytest.approx(expected, rel=1e-12)


def test_saturation_current_rises_with_temperature():
    entry = held_state.model_bins(KIT, "nshort_model")[0]
    cold = held_state.saturation_current(entry, 0.12, 1.42, 30.0)
    hot = held_state.saturation_current(entry, 0.12, 1.42, 105.0)
    assert 1e3 < hot / cold < 1e5


def test_bin_is_chosen_by_width():
    bins = held_state.model_bins(KIT, "nshort_model")
    assert held_state.model_bin(bins, 0.42, 0.15)["jss"] == pytest.approx(1e-3)
    assert held_state.model_bin(bins, 0.6, 0.15)["jss"] == pytest.approx(9e-3)
    with pytest.raises(held_state.HeldStateError):
        held_state.model_bin(bins, 0.42, 0.5)


def test_node_leakage_splits_n_and_p():
    rows, totals = held_state.node_leakage(NETLIST, KIT, "CORRP", celsius=30.0)
    assert [row[0] for row in rows] == ["XMNA", "XMPA"]
    area, perimeter = 0.42 * 0.29, 2 * (0.42 + 0.29)
    assert totals["n"] == pytest.approx(1e-15 * area + 1e-16 * perimeter, rel=1e-12)
    assert totals["p"] == pytest.approx(2e-15 * area + 2e-16 * perimeter, rel=1e-12)


def test_node_without_switch_fails():
    with pytest.raises(held_state.HeldStateError):
        held_state.node_leakage(NETLIST, KIT, "NOWHERE")


def test_missing_model_fails():
    with pytest.raises(held_state.HeldStateError):
        held_state.model_bins("* nothing here\n", "nshort_model")


def test_mim_from_netlist():
    assert rrl_sizing.mim(NETLIST, "XCIP") == pytest.approx(2e-15 * 50.15 ** 2, rel=1e-12)
    assert rrl_sizing.integrator(NETLIST) == pytest.approx(2e-15 * (50.15 ** 2 + 25.15 * 50.15), rel=1e-12)
    with pytest.raises(rrl_sizing.SizingError):
        rrl_sizing.mim(".subckt x\n.ends\n", "XCIP")


# DESIGN EQUATION

def test_compensation_and_transconductance():
    # 20 nA into 5 pF for half of 50 us is 100 mV, and 20 nA over 40 mV is 0.5 uS.
    assert rrl_sizing.compensation(20e-9, 0.1, PERIOD) == pytest.approx(5e-12, rel=1e-12)
    assert rrl_sizing.transconductance(20e-9, -0.04) == pytest.approx(0.5e-6, rel=1e-12)
    with pytest.raises(rrl_sizing.SizingError):
        rrl_sizing.compensation(20e-9, 0.0, PERIOD)
    with pytest.raises(rrl_sizing.SizingError):
        rrl_sizing.transconductance(20e-9, 0.0)


def test_factor_from_leaf(tmp_path):
    netlist = tmp_path / "leaf.spice"
    netlist.write_text(NETLIST + "XCSOUT OUT SOUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n")
    # Gc 0.5 uS, Cs 0.2 pF, Ci 5 + 2.5 pF, Cm 5 pF at 20 kHz gives 0.133, with the kit's growth of each side.
    expected = 0.5e-6 * 2e-15 * 10.15 ** 2 / (2e-15 * (50.15 ** 2 + 25.15 * 50.15) * 5e-12 * 20e3)
    assert rrl_sizing.factor(0.5e-6, 5e-12, 20e3, netlist=netlist) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(rrl_sizing.SizingError):
        rrl_sizing.factor(0.5e-6, 5e-12, 20e3, netlist=tmp_path / "none.spice")


# PLOT OF THE WORST SAMPLE

@pytest.mark.parametrize("sizes", [(0.01, 0.03, 0.02), (0.03, 0.02, 0.01)])
def test_worst_period_picks_the_largest(sizes):
    from sucra import rrl_plot
    t = np.linspace(0.0, 3 * PERIOD, 30001)
    phase = (t / PERIOD + 0.25) % 1.0
    shape = 1.0 - 2.0 * np.abs(2.0 * phase - 1.0)
    index = np.minimum((t / PERIOD).astype(int), 2)
    s = 0.5 * np.array(sizes)[index] * shape
    start, size = rrl_plot.worst_period(t, s, 0.0, 3 * PERIOD)
    k = int(np.argmax(sizes))
    assert start == pytest.approx(k * PERIOD)
    assert size == pytest.approx(sizes[k], rel=1e-3)


def test_plot_needs_records(tmp_path):
    from sucra import rrl_plot
    with pytest.raises(rrl_plot.PlotError):
        rrl_plot.samples(tmp_path)
    (tmp_path / "offset_rrl" / "tt_sample_2").mkdir(parents=True)
    with pytest.raises(rrl_plot.PlotError):
        rrl_plot.samples(tmp_path)


# HELD-STATE RECORD

RECORD = """# Held state of the ripple-reduction loop

Generated by `make held-state` (sucra/held_state.py) from the kit's junction parameters.

## Bench

| figure | value |
|---|---|
| Gc | 0.85 uS |
| before | -23.56 mV |
| after | -23.53 mV |
| drift | 0.0216 nA |
| change | 0.187, 0.161 mV |
"""


def test_held_record_is_read(tmp_path):
    path = tmp_path / "held_state.md"
    path.write_text(RECORD)
    pairs = held_state.read_record(path)
    assert pairs[0] == ("Gc", "0.85 uS")
    assert pairs[3] == ("drift", "0.0216 nA")


def test_held_record_absent_is_none(tmp_path):
    assert held_state.read_record(tmp_path / "none.md") is None


@pytest.mark.parametrize("text", [RECORD.replace("Generated by `make held-state`", "Written"),
                                  RECORD.replace("| drift | 0.0216 nA |\n", ""),
                                  RECORD.replace("| drift | 0.0216 nA |", "| drift |"),
                                  RECORD.replace("## Bench", "## Run")])
def test_held_record_garbled_fails(tmp_path, text):
    path = tmp_path / "held_state.md"
    path.write_text(text)
    with pytest.raises(held_state.HeldStateError):
        held_state.read_record(path)
