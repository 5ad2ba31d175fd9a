import math
from pathlib import Path

import numpy as np
import pytest

from sucra import measure, model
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
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=t_off, t_on=T_ON)
    t, out = record["t"], record["out"]
    vref, tau, clamp_low = params["vref"], params["tau_release"], params["clamp_low"]

    # At power-up OUT rests at its lower clamp.
    assert np.all(out[t < takeover(params) - 2 * STEP] == clamp_low)

    # From EN low until READY + t_recover it decays toward VSS through the load,
    # by 1 - STEP / tau_release a step in forward Euler.
    released = (t >= t_off) & (t < T_ON + takeover(params) - 2 * STEP)
    decay = out[released]
    steps = np.arange(decay.size)
    expected = np.maximum(clamp_low, -vref + (decay[0] + vref) * (1.0 - STEP / tau) ** steps)
    assert np.all(np.diff(decay) <= 0.0)
    assert np.all(decay >= clamp_low)
    assert decay == pytest.approx(expected, abs=1e-9)

    # Then the loop lifts it.
    lifted = np.interp(T_ON + takeover(params) + 5e-6, t, out)
    assert lifted > decay[-1] + 0.3


@pytest.mark.parametrize("tau_bias", [1.2e-6, 20e-6])
def test_loop_takes_out_from_y_recover_at_every_wakeup(binary, params, tmp_path, tau_bias):
    # With a fast output pole and no slew limit OUT follows the slow state, which
    # starts from y_recover at each takeover and moves at a rate scaled by the bias.
    params.update(tau_bias=tau_bias, f_slow=1e3, f_fast=5e6, slew_rise=1e9, ripple=0.0)
    record = model.run(binary, params, "wakeup", tmp_path, vin=VIN, t_off=T_OFF, t_on=T_ON)
    target = static_curve(params, VIN)
    start = takeover(params)
    stop = start + 20e-6
    bias_integral = stop - start - tau_bias * (math.exp(-start / tau_bias) - math.exp(-stop / tau_bias))
    slow = target + (params["y_recover"] - target) * math.exp(-2 * math.pi * params["f_slow"] * bias_integral)
    for t_enable in (0.0, T_ON):
        out = np.interp(t_enable + stop, record["t"], record["out"])
        assert out == pytest.approx(slow, abs=2e-4)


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
def test_output_slews_and_clamps(binary, params, tmp_path, vin, clamp):
    params["ripple"] = 0.0
    record = model.run(binary, params, "wakeup", tmp_path, vin=vin, t_off=0.0, t_on=T_ON)
    t, out = record["t"], record["out"]
    assert out[-1] == params[clamp]
    assert np.max(out) <= params["clamp_high"]
    assert np.min(out) >= params["clamp_low"]
    assert np.max(np.diff(out)) == pytest.approx(params["slew_rise"] * STEP, rel=1e-6)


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


@pytest.mark.parametrize("name", ["tau_release", "f_fast", "slew_fall"])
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
    del params["slew_fall"]
    with pytest.raises(ModelError, match="lacks slew_fall"):
        model.write_params(tmp_path / "model.params", params)


# RUN AND BUILD FAILURES

def test_run_rejects_unknown_scenario_and_stimulus(binary, params, tmp_path):
    with pytest.raises(ModelError, match="unknown scenario"):
        model.run(binary, params, "step", tmp_path)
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
