import shutil
import subprocess
from pathlib import Path

import pytest

from sucra import logic

FAULTS = Path(__file__).resolve().parent / "faults"
EXAMPLE_PARAMS = Path(__file__).resolve().parent / "cases" / "model_example.params"


def patched_rtl(folder, patch):
    shutil.copytree(logic.RTL.parent, folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder / "rtl" / logic.RTL.name


# ICARUS RESET TEST

def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_a_register_without_reset(tmp_path):
    rtl = patched_rtl(tmp_path, "trim_without_reset.patch")
    assert logic.reset_test(tmp_path / "run", rtl=rtl) > 0


@pytest.mark.parametrize("output", ["", "unknown_outputs = \n", "unknown_outputs = two\n",
                                    "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_reset_test_rejects_garbled_output(tmp_path, monkeypatch, output):
    monkeypatch.setattr(logic, "_run", lambda command, folder, log: output)
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.reset_test(tmp_path)


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.reset_test(tmp_path)


# VERILATOR BENCH AROUND THE MODEL

def test_bench_passes_the_clean_rtl(tmp_path):
    assert logic.logic_bench(EXAMPLE_PARAMS, tmp_path) == 0


def test_bench_catches_valid_counted_from_the_request(tmp_path):
    rtl = patched_rtl(tmp_path, "valid_from_request.patch")
    assert logic.logic_bench(EXAMPLE_PARAMS, tmp_path / "run", rtl=rtl) > 0


def test_bench_fails_without_a_params_file(tmp_path):
    with pytest.raises(logic.LogicError, match="no parameter file"):
        logic.logic_bench(tmp_path / "missing.params", tmp_path)


@pytest.mark.parametrize("output", ["", "failures = 0\n", "failures = many\n"])
def test_bench_rejects_garbled_output(tmp_path, monkeypatch, output):
    params = tmp_path / "model.params"
    shutil.copy(EXAMPLE_PARAMS, params)
    model = tmp_path / "sucra_model.sv"
    model.write_text("")
    monkeypatch.setattr(logic, "_run", lambda command, folder, log: output)
    with pytest.raises(logic.LogicError):
        logic.logic_bench(params, tmp_path, model=model)
