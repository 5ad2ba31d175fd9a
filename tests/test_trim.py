import math

import numpy as np
import pytest

from sucra import bench
from sucra.trim import TrimError, TrimResult, code_bits, play_tester, trim_code


def linear_dac(core):
    return lambda code: core * (0.70 + 0.04 * code)


# CODE FORMULA

@pytest.mark.parametrize("i_mid, code", [
    (1.00e-6, 8),   # exactly 8.00
    (0.90e-6, 11),  # 10.83 rounds up
    (1.10e-6, 6),   # 5.68 rounds up
    (1.20e-6, 4),   # 3.75 rounds up
    (1.14e-6, 5),   # 4.87, a factor of 1.02 dropped would give 4.43
])
def test_trim_code_formula(i_mid, code):
    assert trim_code(i_mid) == code


def test_trim_code_scales_with_target():
    assert trim_code(2.0e-6, i_target=2.0e-6) == 8
    assert trim_code(0.9e-6, i_target=0.9e-6) == 8
    assert trim_code(1.0e-6, i_target=1.2e-6) == 13  # 13.1


def mid_current(exact):
    # Mid-code current for which the formula gives this unrounded code
    return 1.02e-6 / (0.70 + 0.04 * exact)


@pytest.mark.parametrize("exact, code", [(-0.49, 0), (0.2, 0), (14.8, 15), (15.49, 15)])
def test_trim_code_accepts_codes_just_inside(exact, code):
    assert trim_code(mid_current(exact)) == code


@pytest.mark.parametrize("exact, code", [(-0.51, -1), (-4.75, -5), (15.51, 16), (18.9, 19)])
def test_trim_code_rejects_codes_just_outside(exact, code):
    with pytest.raises(TrimError, match=f"part rejected: .* needs code {code} "):
        trim_code(mid_current(exact))


def test_trim_code_rejects_part_with_bias_off():
    with pytest.raises(TrimError, match=r"mid-code current 9\.3e-13 A needs code 27419337 .*outside 0 to 15"):
        trim_code(0.93e-12)


def test_trim_code_rejects_vanishing_current():
    with pytest.raises(TrimError, match="needs code inf"):
        trim_code(1e-320)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, math.inf, None, "1u", True])
def test_trim_code_rejects_garbled_current(current):
    with pytest.raises(TrimError, match="current"):
        trim_code(current)


def test_trim_code_rejects_garbled_target():
    with pytest.raises(TrimError, match="target"):
        trim_code(1e-6, i_target=-1e-6)


# CODE BITS

@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0)),
    (1, (1, 0, 0, 0)),
    (8, (0, 0, 0, 1)),
    (11, (1, 1, 0, 1)),
    (6, (0, 1, 1, 0)),
    (15, (1, 1, 1, 1)),
])
def test_code_bits_least_significant_first(code, bits):
    assert code_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 16, 3.5, "3", None, True])
def test_code_bits_rejects_bad_code(code):
    with pytest.raises(TrimError, match="code"):
        code_bits(code)


# TESTER

@pytest.mark.parametrize("core", [0.83e-6, 0.98e-6, 1.17e-6, 1.31e-6])
def test_tester_against_linear_dac(core):
    calls = []
    dac = linear_dac(core)

    def read_current(code):
        calls.append(code)
        return dac(code)

    result = play_tester(read_current)

    best = min(range(16), key=lambda code: abs(dac(code) - 1e-6))
    assert isinstance(result, TrimResult)
    assert calls == [8, result.code]
    assert result.code == best
    assert result.i_mid == pytest.approx(dac(8), rel=1e-12)
    assert result.i_trim == pytest.approx(dac(best), rel=1e-12)
    assert result.error_pct == pytest.approx(100 * abs(dac(best) - 1e-6) / 1e-6, rel=1e-9)
    assert result.error_pct <= 2.9


def test_tester_known_case():
    result = play_tester(linear_dac(0.83e-6))
    assert result.code == 13  # 12.62 rounds up
    assert result.i_trim == pytest.approx(0.83e-6 * 1.22, rel=1e-12)
    assert result.error_pct == pytest.approx(1.26, abs=1e-9)


@pytest.mark.parametrize("core, code", [(0.5e-6, 33), (1.6e-6, -2)])
def test_tester_rejects_part_out_of_range(core, code):
    calls = []

    def read_current(trim):
        calls.append(trim)
        return linear_dac(core)(trim)

    with pytest.raises(TrimError, match=f"needs code {code} "):
        play_tester(read_current)
    assert calls == [8]


def test_trim_bench_exits_non_zero_on_reject(monkeypatch, capsys, tmp_path):
    class Session:
        def command(self, text):
            pass

        def vector(self, name):
            assert name == "i(vtester)"
            return np.array([-0.93e-12])

    class BiasOff(bench.Bench):
        def __init__(self, name, deck):
            self.name = name
            self.defaults = {}
            self.vdd = 1.8
            self.figures = {}
            self.session = Session()
            self.tester_path = None
            self.folder = tmp_path

    monkeypatch.setattr(bench, "Bench", BiasOff)
    assert bench.main(["bench", "trim"]) == 1
    output = capsys.readouterr()
    assert "trim: part rejected: mid-code current 9.3e-13 A" in output.err
    assert "error_pct" not in output.out


@pytest.mark.parametrize("reading", [math.nan, -1e-6, 0.0, None, "open"])
def test_tester_rejects_garbled_reading(reading):
    with pytest.raises(TrimError, match="IBTEST"):
        play_tester(lambda code: reading)


def test_tester_rejects_garbled_second_reading():
    with pytest.raises(TrimError, match="code 11"):
        play_tester(lambda code: 0.9e-6 if code == 8 else math.inf)


def test_tester_needs_a_callable():
    with pytest.raises(TrimError, match="callable"):
        play_tester(1e-6)
