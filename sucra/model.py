import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "sucra_model.sv"
HARNESS = ROOT / "model" / "harness.cpp"
BINARY = "sucra_model_run"
BUILD_JOBS = 1
STEP = 10e-9

CHOP_PERIOD = 50e-6

# Every parameter the model reads, in the order of the parameter files.
PARAMETERS = (
    "vref", "tau_bias", "t_ready", "t_recover", "y_recover", "tau_release",
    "gain", "poly2", "poly3", "f_slow", "f_fast", "t_zero", "slew_rise",
    "clamp_high", "clamp_low", "ripple", "triangle", "offset",
)

# Parameters that a file may leave out. Without a_rrl the model runs with the RRL off.
OPTIONAL = ("a_rrl",)

# RRL_RUN rises at the second CK1 edge after EN.
RUN_EDGE = 2

# Stimulus of each scenario with its defaults. None is filled in from the parameters.
SCENARIOS = {
    "wakeup": {"vin": 5e-3, "t_off": 50e-6, "t_on": 100e-6, "t_stop": None, "rrl_en": 0, "t_run": None},
    "step": {"vin": 20e-3, "vin_after": 2e-3, "t_step": 200e-6, "t_stop": 300e-6},
    "sine": {"frequency": 100.0, "amplitude": None, "t_settle": 20e-3, "t_record": 200e-3, "sample": 1e-6},
}
COLUMNS = {"wakeup": ("t", "out", "en", "ready"), "step": ("t", "out"), "sine": ("t", "out")}

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ROWS = re.compile(r"record rows = (\d+) columns = (\d+)")


class ModelError(RuntimeError):
    pass


# PARAMETER FILES

def _value(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} is not a real number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a real number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _check_names(names, where):
    missing = [name for name in PARAMETERS if name not in names]
    unknown = [name for name in names if name not in PARAMETERS + OPTIONAL]
    if missing:
        raise ModelError(f"{where} lacks {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{where} has unknown parameters {', '.join(unknown)}")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not _NAME.fullmatch(name):
            raise ModelError(f"{path}:{number}: expected 'name = value', found '{line}'")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        try:
            params[name] = _value(name, value)
        except ModelError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
    _check_names(params, str(path))
    return {name: params[name] for name in PARAMETERS + OPTIONAL if name in params}


def write_params(path, params):
    _check_names(params, "the parameters")
    lines = [f"{name} = {_value(name, params[name])!r}" for name in PARAMETERS + OPTIONAL if name in params]
    Path(path).write_text("\n".join(lines) + "\n")


# BUILD

def build(folder):
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--cc", "--exe", "--build", "-O2", "-j", str(BUILD_JOBS),
               "--top-module", "sucra_model", "-Mdir", "obj", "-o", BINARY, str(MODEL), str(HARNESS)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / "build.log"
    log.write_text(result.stdout + result.stderr)
    binary = folder / "obj" / BINARY
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise ModelError(f"the model build failed with status {result.returncode}, see {log}\n{tail}")
    return binary


# RUN

def _plusarg(name, value):
    # Text goes to the model unchanged, so that the model's own check of it can be tested.
    text = value.strip() if isinstance(value, str) else repr(_value(name, value))
    return f"+{name}={text}"


def _stimulus(scenario, params, given):
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario '{scenario}', expected {' or '.join(SCENARIOS)}")
    unknown = [name for name in given if name not in SCENARIOS[scenario]]
    if unknown:
        raise ModelError(f"scenario {scenario} takes no {', '.join(unknown)}")
    stimulus = {**SCENARIOS[scenario], **given}

    # Defaults drawn from other values.
    if scenario == "wakeup" and stimulus["t_stop"] is None:
        stimulus["t_stop"] = _value("t_on", stimulus["t_on"]) + 400e-6
    if scenario == "wakeup" and stimulus["t_run"] is None:
        stimulus["t_run"] = _value("t_on", stimulus["t_on"]) + RUN_EDGE * CHOP_PERIOD
    if scenario == "sine" and stimulus["amplitude"] is None:
        if "gain" not in params:
            raise ModelError("the sine's default amplitude needs the gain parameter")
        stimulus["amplitude"] = 0.5 / _value("gain", params["gain"])
    return {name: _value(name, value) for name, value in stimulus.items()}


def _expected_rows(scenario, stimulus):
    if scenario in ("wakeup", "step"):
        return round(stimulus["t_stop"] / STEP) + 1
    length = round(stimulus["t_record"] / STEP)
    stride = round(stimulus["sample"] / STEP)
    return -(-length // stride)


def run(binary, params, scenario, folder, **stimulus):
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"no model binary {binary}")
    stimulus = _stimulus(scenario, params, stimulus)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / f"{scenario}.bin"
    record.unlink(missing_ok=True)

    command = [str(binary.resolve()), *(_plusarg(name, value) for name, value in params.items()),
               f"+scenario={scenario}", f"+record={record}",
               *(f"+{name}={value!r}" for name, value in stimulus.items())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / f"{scenario}.log"
    log.write_text(output)

    # FAILURES
    fatal = [line for line in output.splitlines() if "%Fatal" in line or "%Error" in line
             or line.startswith("harness:")]
    if result.returncode != 0 or fatal:
        found = "\n".join(fatal[:3]) or output.strip()[-500:]
        raise ModelError(f"the model run stopped with status {result.returncode}, see {log}\n{found}")

    # RECORD
    sizes = _ROWS.findall(result.stdout)
    if len(sizes) != 1:
        raise ModelError(f"the harness printed {len(sizes)} record sizes instead of one, see {log}")
    rows, columns = (int(value) for value in sizes[0])
    names = COLUMNS[scenario]
    expected = _expected_rows(scenario, stimulus)
    if columns != len(names) or rows != expected:
        raise ModelError(f"the {scenario} record has {rows} rows of {columns} columns,"
                         f" expected {expected} of {len(names)}")
    if not record.is_file() or record.stat().st_size != rows * columns * 8:
        raise ModelError(f"the record {record} is missing or short")
    data = np.fromfile(record, dtype="<f8").reshape(rows, columns)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"the record {record} holds NaN or inf")
    return {name: data[:, index].copy() for index, name in enumerate(names)}
