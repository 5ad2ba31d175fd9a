import math

import pytest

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


def test_trim_code_clamps_at_both_ends():
    assert trim_code(2.0e-6) == 0
    assert trim_code(1.5e-6) == 0  # -0.5 before the clamp
    assert trim_code(0.5e-6) == 15
    assert trim_code(0.7e-6) == 15  # 18.9 before the clamp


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


def test_tester_reports_clamped_miss():
    result = play_tester(linear_dac(0.5e-6))
    assert result.code == 15
    assert result.error_pct == pytest.approx(35.0, abs=1e-9)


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
