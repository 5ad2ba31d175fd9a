import shutil
import subprocess
from pathlib import Path

import pytest

from sucra import logic

FAULTS = Path(__file__).resolve().parent / "faults"
CASES = Path(__file__).resolve().parent / "cases"
EXAMPLE_PARAMS = CASES / "model_example.params"

# Block-bench parameters at ss_cold, where the model wakes slowest.
SLOW_PARAMS = CASES / "model_ss_cold.params"

# One input suffices where only the reference of the rule is at stake.
ONE_INPUT = (5e-3,)

REPORT = """ripple-reduction writes: 9, at 3 edges with EN low, 4 with EN high, RRL_RUN high for 7 cycles
cycles checked against the reference: 500, mismatches {mismatches}
VALID-high periods checked against settling: 200, outside the band {unsettled}, worst 0.100% from final
mismatches = {mismatches}
unsettled = {unsettled}
"""


def patched_rtl(folder, patch):
    shutil.copytree(logic.RTL.parent, folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder / "rtl" / logic.RTL.name


def fake_bench(tmp_path, monkeypatch, output):
    params = tmp_path / "model.params"
    shutil.copy(EXAMPLE_PARAMS, params)
    model = tmp_path / "sucra_model.sv"
    model.write_text("")
    monkeypatch.setattr(logic, "_run", lambda command, folder, log: output)
    return params, model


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

@pytest.mark.parametrize("params", [EXAMPLE_PARAMS, SLOW_PARAMS], ids=["example", "ss_cold"])
def test_bench_passes_the_clean_rtl(tmp_path, params):
    assert logic.logic_bench(params, tmp_path) == logic.BenchCounts(0, 0)


# With the slowest corner's parameters the period that ends at the early VALID is still settling,
# so the settling count catches the fault as well as the reference. Judging the period after it
# would find nothing.
def test_both_counts_catch_valid_counted_from_the_request(tmp_path):
    rtl = patched_rtl(tmp_path, "valid_from_request.patch")
    counts = logic.logic_bench(SLOW_PARAMS, tmp_path / "run", rtl=rtl)
    assert counts.mismatches > 0
    assert counts.unsettled > 0


@pytest.mark.parametrize("patch", ["rrl_write_while_enabled.patch", "rrl_run_early.patch",
                                   "reset_released_directly.patch"])
def test_reference_catches_faults_of_the_new_rules(tmp_path, patch):
    rtl = patched_rtl(tmp_path, patch)
    counts = logic.logic_bench(EXAMPLE_PARAMS, tmp_path / "run", rtl=rtl, inputs=ONE_INPUT)
    assert counts.mismatches > 0


def test_counts_add_up_to_failures(tmp_path, monkeypatch):
    params, model = fake_bench(tmp_path, monkeypatch, REPORT.format(mismatches=3, unsettled=1))
    counts = logic.logic_bench(params, tmp_path, model=model, inputs=(1e-3, -5e-3))
    assert counts == logic.BenchCounts(6, 2)
    assert counts.failures == 8


def test_bench_fails_without_a_params_file(tmp_path):
    with pytest.raises(logic.LogicError, match="no parameter file"):
        logic.logic_bench(tmp_path / "missing.params", tmp_path)


@pytest.mark.parametrize("output", [
    "",
    REPORT.format(mismatches=0, unsettled=0).replace("unsettled = 0\n", ""),
    REPORT.format(mismatches="many", unsettled=0),
    REPORT.format(mismatches=0, unsettled=0) + "unsettled = 0\n",
    REPORT.format(mismatches=0, unsettled=0).replace("checked against the reference: 500", "checked against the reference: 0"),
    REPORT.format(mismatches=0, unsettled=0).replace("against settling: 200", "against settling: 0"),
    REPORT.format(mismatches=0, unsettled=0).replace("ripple-reduction writes", "writes"),
    REPORT.format(mismatches=0, unsettled=0).replace("4 with EN high", "0 with EN high"),
    REPORT.format(mismatches=0, unsettled=0).replace("high for 7 cycles", "high for 0 cycles"),
], ids=["empty", "no_settling_count", "garbled", "twice", "no_cycles", "no_valid", "no_writes",
        "no_dropped_writes", "no_run"])
def test_bench_rejects_garbled_or_empty_output(tmp_path, monkeypatch, output):
    params, model = fake_bench(tmp_path, monkeypatch, output)
    with pytest.raises(logic.LogicError):
        logic.logic_bench(params, tmp_path, model=model)
