import math
from pathlib import Path

import numpy as np
import pytest

from sucra import measure, model, parameters
from sucra.model import ModelError

EXAMPLE_PARAMS = Path(__file__).resolve().parent / "cases" / "model_example.params"
PERIOD = 50e-6
STEP = 10e-9
VIN = 5e-3
T_OFF = 50e-6
T_ON = 100e-6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


@pytest.fixture
def params():
    return model.read_params(EXAMPLE_PARAMS)


@pytest.fixture(scope="module")
def wakeup(binary, tmp_path_factory):
    return model.run(binary, model.read_params(EXAMPLE_PARAMS), "wakeup", tmp_path_factory.mktemp("wakeup"),
                     vin=VIN, t_off=T_OFF, t_on=T_ON)


def static_curve(params, vin):
    v = vin + params["offset"]
    return params["gain"] * v + params["poly2"] * v ** 2 + params["poly3"] * v ** 3


def takeover(params):
    return params["t_ready"] + params["t_recover"]


def fake_binary(folder, script):
    path = folder / "fake_model"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


# BIAS AND READY

def test_ready_rises_after_t_ready_and_falls_with_en(wakeup, params):
    t, en, ready = wakeup["t"], wakeup["en"], wakeup["ready"]
    rises = t[1:][np.diff(ready) > 0]
    falls = t[1:][np.diff(ready) < 0]
    assert rises == pytest.approx([params["t_ready"], T_ON + params["t_ready"]], abs=2 * STEP)
    assert falls == pytest.approx([T_OFF], abs=STEP)
    assert not np.any(ready > en)


# RELEASED OUTPUT

@pytest.mark.parametrize("t_off", [T_OFF, 0.0])
def test_output_is_released_until_the_loop_takes_it(binary, params, tmp_path, t_off):
    # EN stays low long enough for OUT to fall past the lower clamp of the driven output.
    t_on = 200e-6
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=t_off, t_on=t_on)
    t, out = record["t"], record["out"]
    vref, tau = params["vref"], params["tau_release"]

    # At power-up OUT rests at VSS.
    assert np.all(out[t < takeover(params) - 2 * STEP] == -vref)

    # From EN low until READY + t_recover it decays toward VSS through the load,
    # by 1 - STEP / tau_release a step in forward Euler.
    released = (t >= t_off) & (t < t_on + takeover(params) - 2 * STEP)
    decay = out[released]
    steps = np.arange(decay.size)
    expected = -vref + (decay[0] + vref) * (1.0 - STEP / tau) ** steps
    assert np.all(np.diff(decay) <= 0.0)
    assert decay == pytest.approx(expected, abs=1e-9)
    assert decay[-1] < params["clamp_low"]

    # Then the loop lifts it.
    lifted = np.interp(t_on + takeover(params) + 5e-6, t, out)
    assert lifted > decay[-1] + 0.3


@pytest.mark.parametrize("tau_bias", [1.2e-6, 20e-6])
@pytest.mark.parametrize("t_zero", [0.0, 3e-6])
def test_loop_takes_out_from_y_recover_at_every_wakeup(binary, params, tmp_path, tau_bias, t_zero):
    # With a fast output pole and no slew limit OUT follows the slow state, which starts from
    # y_recover at each takeover and moves at a rate scaled by the bias. The zero adds t_zero
    # times that rate, which leaves 1 - t_zero w of the state's distance in the tail.
    params.update(tau_bias=tau_bias, f_slow=1e3, f_fast=5e6, t_zero=t_zero, slew_rise=1e9, ripple=0.0)
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=T_OFF, t_on=T_ON)
    target = static_curve(params, VIN)
    start = takeover(params)
    stop = start + 20e-6
    bias_integral = stop - start - tau_bias * (math.exp(-start / tau_bias) - math.exp(-stop / tau_bias))
    rate = 2 * math.pi * params["f_slow"]
    share = 1 - t_zero * rate * (1 - math.exp(-stop / tau_bias))
    expected = target + share * (params["y_recover"] - target) * math.exp(-rate * bias_integral)
    for t_enable in (0.0, T_ON):
        out = np.interp(t_enable + stop, record["t"], record["out"])
        assert out == pytest.approx(expected, abs=2e-4)


# SETTLING AND STATIC GAIN

def test_wakeup_settles_to_the_static_curve(wakeup, params):
    t, out = wakeup["t"], wakeup["out"]
    final = measure.window_mean(t, out, t[-1] - PERIOD, t[-1])
    assert final == pytest.approx(params["gain"] * (VIN + params["offset"]), rel=0.005)
    assert final == pytest.approx(static_curve(params, VIN), rel=1e-6)

    wake = measure.wake_time(t, out, T_ON, period=PERIOD)
    assert takeover(params) < wake < 200e-6


@pytest.mark.parametrize("vin", [-3e-3, 4e-3])
def test_static_gain_in_a_long_run(binary, params, tmp_path, vin):
    params["poly2"] = 400.0
    record = model.run(binary, params, "wakeup", tmp_path, vin=vin, t_off=0.0, t_on=0.0, t_stop=2e-3)
    t, out = record["t"], record["out"]
    final = measure.window_mean(t, out, t[-1] - 10 * PERIOD, t[-1])
    assert measure.gain(final, vin) == pytest.approx(static_curve(params, vin) / vin, rel=1e-6)
    assert abs(measure.gain(final, vin) - params["gain"]) > 1.0


@pytest.mark.parametrize("vin, clamp", [(20e-3, "clamp_high"), (-20e-3, "clamp_low")])
def test_output_clamps(binary, params, tmp_path, vin, clamp):
    params["ripple"] = 0.0
    record = model.run(binary, params, "wakeup", tmp_path, vin=vin, t_off=0.0, t_on=T_ON)
    out = record["out"]
    assert out[-1] == pytest.approx(params[clamp], abs=1e-12)
    assert np.max(out) <= params["clamp_high"]
    assert np.min(out[record["t"] > T_ON + takeover(params)]) >= params["clamp_low"]


@pytest.mark.parametrize("slew", [0.05e6, 0.2e6])
def test_only_the_rise_is_slew_limited(binary, params, tmp_path, slew):
    params.update(ripple=0.0, slew_rise=slew)
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=0.0, t_on=T_ON)
    out = record["out"]

    # The takeover rises from VSS at the slew limit. Its step onto the lower clamp is the clamp's.
    change = np.diff(out)[out[:-1] >= params["clamp_low"]]
    assert np.max(change) == pytest.approx(slew * STEP, rel=1e-6)

    # A zero of 10 us moves what the output stage follows by two thirds of an input step at once. The
    # output falls after it at the fast pole's rate and rises at the slew limit.
    params["t_zero"] = 10e-6
    for before, after in ((VIN, -VIN), (-VIN, VIN)):
        record = model.run(binary, params, "step", tmp_path, vin=before, vin_after=after, t_step=200e-6,
                           t_stop=220e-6)
        change = np.diff(record["out"])[record["t"][:-1] >= 200e-6]
        if after < before:
            assert -np.min(change) > 4 * slew * STEP
        else:
            assert np.max(change) == pytest.approx(slew * STEP, rel=1e-6)


@pytest.mark.parametrize("vin, vin_after", [(20e-3, 2e-3), (-20e-3, -2e-3)])
def test_slow_state_winds_no_further_than_the_clamps(binary, params, tmp_path, vin, vin_after):
    # Leaving the clamp at once, the output follows the slow pole from the clamp toward the new target.
    params.update(ripple=0.0, slew_rise=1e9, f_fast=5e6, t_zero=0.0, poly3=0.0)
    record = model.run(binary, params, "step", tmp_path, vin=vin, vin_after=vin_after, t_step=200e-6,
                       t_stop=260e-6)
    t, out = record["t"], record["out"]
    clamp = params["clamp_high"] if vin > 0 else params["clamp_low"]
    target = static_curve(params, vin_after)
    assert np.interp(199e-6, t, out) == pytest.approx(clamp, abs=1e-9)
    rate = 2 * math.pi * params["f_slow"]
    for after in (5e-6, 30e-6):
        expected = target + (clamp - target) * math.exp(-rate * after)
        assert np.interp(200e-6 + after, t, out) == pytest.approx(expected, abs=2e-3)


# RIPPLE

@pytest.mark.parametrize("ripple", [0.02, 0.05])
def test_ripple_follows_the_parameter_and_ck1(binary, params, tmp_path, ripple):
    params["ripple"] = ripple
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=T_OFF, t_on=T_ON)
    t, out = record["t"], record["out"]
    start, stop = t[-1] - 4 * PERIOD, t[-1]
    assert measure.ripple(t, out, start, stop) == pytest.approx(ripple, rel=1e-3)
    assert measure.window_mean(t, out, start, stop) == pytest.approx(static_curve(params, VIN), rel=1e-6)

    # Lowest at each CK1 rising edge and highest half a period later.
    steps = round(PERIOD / STEP)
    for first in range(round(start / STEP), round(stop / STEP), steps):
        period = out[first:first + steps]
        assert np.argmin(period) == 0
        assert np.argmax(period) == steps // 2


# RIPPLE-REDUCTION LOOP
# The factor a_rrl is passed here as a test value; the model bench reads it from the RRL's own bench.
T_RUN = T_ON + 2 * PERIOD

# The correction's effect on the period average has died out this long after RRL_RUN at a_rrl of 0.15.
T_CONVERGED = 3e-3


def rrl_run(binary, params, folder, factor, rrl_en=1, t_run=T_RUN, t_stop=T_ON + 800e-6):
    params["a_rrl"] = factor
    return model.run(binary, params, "wakeup", folder, vin=VIN, t_off=0.0, t_on=T_ON, t_stop=t_stop,
                     rrl_en=rrl_en, t_run=t_run)


@pytest.mark.parametrize("factor", [0.15, 0.3])
def test_rrl_ripple_falls_by_the_factor_each_period(binary, params, tmp_path, factor):
    # RRL_RUN rises once the wake-up has settled, and without a triangle no baseband term moves the output.
    params["triangle"] = 0.0
    t_run = T_ON + 10 * PERIOD
    record = rrl_run(binary, params, tmp_path, factor, t_run=t_run, t_stop=t_run + 10 * PERIOD)
    t, out = record["t"], record["out"]
    ripples = measure.ripple_per_period(t, out, t_run, 8, period=PERIOD)
    assert ripples[1:] / ripples[:-1] == pytest.approx(np.full(7, 1 - factor), rel=1e-3)
    assert measure.decay_factor(ripples, 1e-6) == pytest.approx(factor, rel=1e-3)

    # Before RRL_RUN the whole ripple stands.
    assert measure.ripple(t, out, t_run - PERIOD, t_run) == pytest.approx(params["ripple"], rel=1e-3)


@pytest.mark.parametrize("triangle", [0.06, -0.03])
def test_rrl_moves_the_period_average_by_its_baseband_term(binary, params, tmp_path, triangle):
    # The term -(T/4) de/dt integrates to (T/4) times the chopped offset the correction removes, and the
    # loop's gain at DC passes that area on to the output whatever its poles.
    params.update(ripple=0.0, triangle=triangle, poly2=0.0, poly3=0.0)
    t_stop = T_RUN + T_CONVERGED
    off = model.run(binary, params, "wakeup", tmp_path / "off", vin=VIN, t_off=0.0, t_on=T_ON, t_stop=t_stop)
    areas, peaks = [], []
    for factor in (0.15, 0.3):
        record = rrl_run(binary, params, tmp_path / f"on{factor}", factor, t_stop=t_stop)
        moved = record["out"] - off["out"]
        areas.append(np.sum(moved) * STEP)
        peaks.append(np.max(np.abs(moved)))
        assert np.all(moved[record["t"] < T_RUN] == 0.0)
    chopped = triangle / (2 * params["gain"] * math.tanh(math.pi * params["f_slow"] * PERIOD / 2))
    expected = params["gain"] * PERIOD / 4 * chopped
    assert areas == pytest.approx([expected, expected], rel=0.01)
    assert peaks[1] > 1.5 * peaks[0]


def test_rrl_en_low_is_the_model_without_rrl(binary, params, tmp_path):
    without = model.run(binary, params, "wakeup", tmp_path / "off", vin=VIN, t_off=0.0, t_on=T_ON,
                        t_stop=T_ON + 800e-6)
    record = rrl_run(binary, params, tmp_path / "low", 0.15, rrl_en=0)
    assert np.array_equal(record["out"], without["out"])


def test_rrl_needs_its_factor(binary, params, tmp_path):
    with pytest.raises(ModelError, match="a_rrl is missing"):
        model.run(binary, params, "wakeup", tmp_path, rrl_en=1)


@pytest.mark.parametrize("factor", [0.0, 1.0, -0.2, 1.5])
def test_rrl_factor_must_lie_between_0_and_1(binary, params, tmp_path, factor):
    with pytest.raises(ModelError, match="a_rrl must lie between 0 and 1"):
        rrl_run(binary, params, tmp_path, factor)


@pytest.mark.parametrize("stimulus, message", [({"rrl_en": 2}, "must be 0 or 1"), ({"t_run": 50e-6}, "t_run >= t_on")])
def test_rrl_stimulus_is_checked(binary, params, tmp_path, stimulus, message):
    params["a_rrl"] = 0.15
    with pytest.raises(ModelError, match=message):
        model.run(binary, params, "wakeup", tmp_path, **{"rrl_en": 1, **stimulus})


# PARAMETERS IN THE MODEL

@pytest.mark.parametrize("name", ["vref", "tau_bias", "offset"])
def test_missing_parameter_stops_the_run(binary, params, tmp_path, name):
    del params[name]
    with pytest.raises(ModelError, match=f"parameter {name} is missing"):
        model.run(binary, params, "wakeup", tmp_path)


@pytest.mark.parametrize("text", ["1.2meg", "abc", "", "1e", "--1", "1.2.3", "1e999"])
def test_garbled_parameter_stops_the_run(binary, params, tmp_path, text):
    params["tau_bias"] = text
    with pytest.raises(ModelError, match="parameter tau_bias"):
        model.run(binary, params, "wakeup", tmp_path)


@pytest.mark.parametrize("name", ["tau_release", "f_fast", "slew_rise"])
def test_rate_parameters_must_be_positive(binary, params, tmp_path, name):
    params[name] = -params[name]
    with pytest.raises(ModelError, match=f"parameter {name} must be positive"):
        model.run(binary, params, "wakeup", tmp_path)


def test_parameter_forms_are_read_exactly(binary, params, tmp_path):
    forms = {"tau_bias": "1.2e-6", "slew_rise": "0.13E6", "poly3": "-231", "offset": "+2e-6",
             "ripple": ".02", "gain": "99.99", "f_fast": "225000.", "clamp_low": "-8.92e-1"}
    params.update(forms)
    model.run(binary, params, "wakeup", tmp_path)
    echoed = {}
    for line in (tmp_path / "wakeup.log").read_text().splitlines():
        if line.startswith("sucra_model: ") and " = " in line:
            name, value = line.removeprefix("sucra_model: ").split(" = ")
            echoed[name] = float(value)
    assert list(echoed) == list(model.PARAMETERS)
    for name, text in forms.items():
        assert echoed[name] == float(text)


# PARAMETER FILES

def test_params_round_trip(params, tmp_path):
    path = tmp_path / "model.params"
    model.write_params(path, params)
    assert model.read_params(path) == params
    assert list(model.read_params(path)) == list(model.PARAMETERS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gain = 99.99\n", ""), "lacks gain"),
    (lambda text: text + "gain = 100\n", "given twice"),
    (lambda text: text + "bandwidth = 1e6\n", "unknown parameters bandwidth"),
    (lambda text: text.replace("gain = 99.99", "gain 99.99"), "expected 'name = value'"),
    (lambda text: text.replace("gain = 99.99", "gain = 99.99k"), "gain is not a real number"),
    (lambda text: text.replace("gain = 99.99", "gain = inf"), "gain is not finite"),
    (lambda text: text.replace("gain = 99.99", "gain ="), "gain is not a real number"),
])
def test_read_params_rejects_garbled_files(tmp_path, edit, message):
    path = tmp_path / "model.params"
    path.write_text(edit(EXAMPLE_PARAMS.read_text()))
    with pytest.raises(ModelError, match=message):
        model.read_params(path)


def test_params_round_trip_with_the_rrl_factor(params, tmp_path):
    path = tmp_path / "model.params"
    model.write_params(path, {**params, "a_rrl": 0.15})
    read = model.read_params(path)
    assert read["a_rrl"] == 0.15
    assert list(read) == [*model.PARAMETERS, "a_rrl"]
    assert "a_rrl" not in model.read_params(EXAMPLE_PARAMS)


def test_read_params_skips_comments(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# corner tt\n\n" + EXAMPLE_PARAMS.read_text().replace("\n", "  # from a bench\n", 1))
    assert model.read_params(path) == model.read_params(EXAMPLE_PARAMS)


def test_read_params_needs_the_file(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model.read_params(tmp_path / "missing.params")


@pytest.mark.parametrize("name, value", [("ripple", None), ("gain", "many"), ("vref", math.nan)])
def test_write_params_rejects_bad_values(params, tmp_path, name, value):
    params[name] = value
    with pytest.raises(ModelError, match=name):
        model.write_params(tmp_path / "model.params", params)


def test_write_params_needs_every_name(params, tmp_path):
    del params["t_zero"]
    with pytest.raises(ModelError, match="lacks t_zero"):
        model.write_params(tmp_path / "model.params", params)


# RUN AND BUILD FAILURES

def test_run_rejects_unknown_scenario_and_stimulus(binary, params, tmp_path):
    with pytest.raises(ModelError, match="unknown scenario"):
        model.run(binary, params, "ramp", tmp_path)
    with pytest.raises(ModelError, match="takes no frequency"):
        model.run(binary, params, "wakeup", tmp_path, frequency=100.0)


@pytest.mark.parametrize("script, message", [
    ("exit 3\n", "status 3"),
    ("echo '%Error: model.sv:1: Verilog $stop'\n", "stopped"),
    ("exit 0\n", "record sizes"),
    ("echo 'record rows = 10 columns = 4'\n", "expected 50001"),
    ("echo 'record rows = 50001 columns = 4'\n", "missing or short"),
    ("for arg in \"$@\"; do case $arg in +record=*) head -c 800 /dev/zero > \"${arg#+record=}\";; esac; done\n"
     "echo 'record rows = 50001 columns = 4'\n", "missing or short"),
])
def test_run_rejects_failed_or_short_runs(params, tmp_path, script, message):
    with pytest.raises(ModelError, match=message):
        model.run(fake_binary(tmp_path, script), params, "wakeup", tmp_path)


def test_run_needs_the_binary(params, tmp_path):
    with pytest.raises(ModelError, match="no model binary"):
        model.run(tmp_path / "missing", params, "wakeup", tmp_path)


def test_build_fails_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not installed"):
        model.build(tmp_path)


def test_build_fails_on_a_broken_model(tmp_path, monkeypatch):
    broken = tmp_path / "sucra_model.sv"
    broken.write_text(model.MODEL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "MODEL", broken)
    with pytest.raises(ModelError, match="build failed"):
        model.build(tmp_path / "build")


# DISTORTION

@pytest.mark.parametrize("poly2, poly3", [(0.0, -231.0), (50.0, 0.0)])
def test_thd_of_the_static_curve(binary, params, tmp_path, poly2, poly3):
    params.update(poly2=poly2, poly3=poly3)
    record = model.run(binary, params, "sine", tmp_path)
    t, out = record["t"], record["out"]
    assert t.size == 200_000
    assert np.diff(t) == pytest.approx(1e-6, rel=1e-6)

    # A sine of amplitude A through the curve gives poly2 A^2 / 2 at the second
    # harmonic and poly3 A^3 / 4 at the third, against gain A at the fundamental.
    amplitude = 0.5 / params["gain"]
    second = poly2 * amplitude ** 2 / 2
    third = poly3 * amplitude ** 3 / 4
    expected = 10 * math.log10((second ** 2 + third ** 2) / (params["gain"] * amplitude) ** 2)
    assert measure.thd_dbc(t, out, 100.0) == pytest.approx(expected, abs=0.05)
    assert np.ptp(out) == pytest.approx(1.0, abs=params["ripple"])
    if poly2 == 0.0:
        assert expected == pytest.approx(20 * math.log10(231.0 * amplitude ** 2 / (4 * params["gain"])))
        assert expected == pytest.approx(-96.81, abs=0.01)
