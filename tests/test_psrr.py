import math

import numpy as np
import pytest

from sucra import bench, psrr
from sucra.measure import MeasureError
from sucra.ngspice import SimulationError

VDD = 1.8


class Session:
    def __init__(self, owner):
        self.owner = owner

    def vector(self, name):
        assert name == "frequency"
        return self.owner.frequency + 0j


class RejectionBench:
    """Stands in for the psrr deck in ngspice: OUT - VREF for each disturbance and chopper phase."""

    # Output per volt of disturbance, by case and phase, flat over frequency.
    OUTPUT = {("vdd", 1): 1e-3, ("vdd", 2): 2e-3, ("ratiometric", 1): 1e-1, ("ratiometric", 2): 1e-2,
              ("common", 1): 1e-5, ("common", 2): 1e-5}

    def __init__(self, folder):
        self.folder = folder
        self.figures = {}
        self.params = {}
        self.trimmed = False
        self.session = Session(self)
        self.frequency = np.logspace(1, 5, 81)

    def trim(self):
        self.trimmed = True

    def set(self, **params):
        self.params.update(params)

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")
        p = self.params
        if p["ac_common"]:
            case, disturbance = "common", 0.5 * p["ac_common"]
        elif p["ac_bench"]:
            case, disturbance = "ratiometric", p["ac_vdd"]
        else:
            case, disturbance = "vdd", p["ac_vdd"]
        ones = np.ones(self.frequency.size, dtype=complex)
        self.vectors = {"out": VDD / 2 + self.OUTPUT[(case, p["hold_phase"])] * disturbance * ones,
                        "vref": VDD / 2 * ones, "vdd_pin": p["ac_vdd"] * ones,
                        "inp": 0.5 * p["ac_common"] * ones, "inn": 0.5 * p["ac_common"] * ones}

    def voltage(self, node):
        if node not in self.vectors:
            raise SimulationError(f"no vector 'v({node})'")
        return self.vectors[node]


def test_rejection_takes_the_worse_phase_of_each_case(tmp_path):
    rejection = RejectionBench(tmp_path)
    bench.psrr(rejection)
    figures = rejection.figures

    # 100 times 1 V over 2 mV, and over 0.1 V: phase 2 is the worse for VDD, phase 1 for the ratiometric case.
    for label in ("1k", "20k"):
        assert figures[f"psrr_vdd_{label}_db"] == pytest.approx(20 * math.log10(100 / 2e-3), abs=1e-6)
        assert figures[f"psrr_ratiometric_{label}_db"] == pytest.approx(20 * math.log10(100 / 1e-1), abs=1e-6)
        assert figures[f"cmrr_{label}_db"] == pytest.approx(20 * math.log10(100 / 1e-5), abs=1e-6)
    assert (tmp_path / "psrr.npz").exists()


def test_each_case_moves_its_own_sources(tmp_path):
    assert bench.DISTURBANCES["psrr_vdd"] == dict(ac_vdd=1, ac_bench=0, ac_vref=0, ac_common=0)
    assert bench.DISTURBANCES["psrr_ratiometric"] == dict(ac_vdd=1, ac_bench=1, ac_vref=0.5, ac_common=0)
    assert bench.DISTURBANCES["cmrr"] == dict(ac_vdd=0, ac_bench=0, ac_vref=0, ac_common=1)


def test_deck_drives_vdd_through_the_metered_supply_only():
    text = (bench.ROOT / "benches" / "psrr.sp").read_text()
    assert "Vsupply vdd_pin 0 dc {vdd} ac {ac_vdd}" in text
    assert bench._deck_params(text)["ac_signal"] == "0"


def test_missing_output_fails(tmp_path):
    class Unsaved(RejectionBench):
        def voltage(self, node):
            if node == "out":
                raise SimulationError("no vector 'v(out)'")
            return super().voltage(node)

    with pytest.raises(SimulationError, match="out"):
        bench.psrr(Unsaved(tmp_path))


# SUPPLY TONE

class ToneBench:
    """Stands in for the psrr_tone deck: the period-averaged output holds the tone and its beat."""

    def __init__(self, folder, at_tone, at_beat, supply_tone=bench.TONE_AMPLITUDE):
        self.folder = folder
        self.figures = {}
        self.params = {}
        self.trimmed = False
        self.at_tone = at_tone
        self.at_beat = at_beat
        self.supply_tone = supply_tone

    def trim(self):
        self.trimmed = True

    def set(self, **params):
        self.params.update(params)

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")
        frequency = bench._number(self.params["tone"])
        beat = abs(frequency - bench.CHOP_FREQUENCY)
        self.t = np.linspace(0.0, bench._number(self.params["t_stop"]), 105001)
        self.out = (VDD / 2 + self.at_tone * np.sin(2 * np.pi * frequency * self.t)
                    + self.at_beat * np.sin(2 * np.pi * beat * self.t + 0.4))
        self.supply = VDD + self.supply_tone * np.sin(2 * np.pi * frequency * self.t)

    def time(self):
        return self.t

    def voltage(self, node):
        return {"out": self.out, "vref": np.full_like(self.t, VDD / 2), "vdd_pin": self.supply}[node]


@pytest.mark.parametrize("frequency", [1e3, 20.1e3])
def test_tone_rejection_of_the_period_average(tmp_path, frequency):
    tone = ToneBench(tmp_path, at_tone=10e-6, at_beat=100e-6)
    bench.psrr_tone(tone, frequency)
    beat = abs(frequency - 20e3)

    # The period average scales each tone by sinc(f T), and 100 times 10 mV over 10 uV is 100 dB.
    seen_tone = 10e-6 * abs(np.sinc(frequency * bench.PERIOD))
    seen_beat = 100e-6 * abs(np.sinc(beat * bench.PERIOD))
    assert tone.figures["beat_hz"] == pytest.approx(beat)
    assert tone.figures["out_tone_uv"] == pytest.approx(seen_tone * 1e6, rel=1e-3)
    assert tone.figures["out_beat_uv"] == pytest.approx(seen_beat * 1e6, rel=1e-3)
    assert tone.figures["rejection_tone_db"] == pytest.approx(20 * math.log10(1.0 / seen_tone), abs=0.01)
    assert tone.figures["rejection_beat_db"] == pytest.approx(20 * math.log10(1.0 / seen_beat), abs=0.01)


def test_tone_and_beat_are_not_swapped(tmp_path):
    small_beat = ToneBench(tmp_path, at_tone=100e-6, at_beat=1e-6)
    bench.psrr_tone(small_beat, 1e3)
    assert small_beat.figures["rejection_beat_db"] - small_beat.figures["rejection_tone_db"] == pytest.approx(
        40.0 + 20 * math.log10(np.sinc(1e3 * bench.PERIOD) / np.sinc(19e3 * bench.PERIOD)), abs=0.05)


@pytest.mark.parametrize("supply_tone", [0.0, 5e-3, 20e-3])
def test_supply_without_the_tone_fails(tmp_path, supply_tone):
    with pytest.raises(SimulationError, match="supply carries"):
        bench.psrr_tone(ToneBench(tmp_path, 10e-6, 100e-6, supply_tone=supply_tone), 1e3)


def test_output_with_no_tone_fails(tmp_path):
    with pytest.raises(MeasureError, match="output must be positive"):
        bench.psrr_tone(ToneBench(tmp_path, 0.0, 0.0), 1e3)


# RECORD OF THE TONES

def tone_run(folder, extracted=True):
    for bench_name, tone, beat, out_tone, out_beat in (("psrr_tone_1k", 1e3, 19e3, 2.5, 0.04),
                                                       ("psrr_tone_20k1", 20.1e3, 100.0, 0.02, 31.6)):
        corner = folder / "spec" / bench_name / "tt"
        corner.mkdir(parents=True)
        np.savez(corner / "psrr_tone.npz", tone_hz=tone, beat_hz=beat, out_tone_uv=out_tone, out_beat_uv=out_beat,
                 rejection_tone_db=20 * math.log10(1e6 / out_tone), rejection_beat_db=20 * math.log10(1e6 / out_beat))
        (corner / "cells.spice").write_text("* extracted by Magic\n" if extracted else "* xschem\n")
    return folder


def test_record_holds_both_tones_and_their_beats(tmp_path):
    output = tmp_path / "psrr_tone.md"
    psrr.write_record(tone_run(tmp_path / "run"), output)
    note, table = psrr.read_record(output)
    assert "extracted core" in note and "signoff sim signoff/sucra.toml psrr_tone_1k psrr_tone_20k1" in note
    assert table[2] == "| 1 kHz | 1 kHz, the tone | 2.5 uV | 112.0 dB |"
    assert table[3] == "| 1 kHz | 19 kHz, the beat with the chop clock | 0.04 uV | 148.0 dB |"
    assert table[5] == "| 20.1 kHz | 100 Hz, the beat with the chop clock | 31.6 uV | 90.0 dB |"


def test_record_says_schematics_when_the_core_is_not_extracted(tmp_path):
    output = tmp_path / "psrr_tone.md"
    psrr.write_record(tone_run(tmp_path / "run", extracted=False), output)
    assert "on the schematics." in psrr.read_record(output)[0]


def test_record_of_a_missing_tone_fails(tmp_path):
    run = tone_run(tmp_path / "run")
    (run / "spec" / "psrr_tone_20k1" / "tt" / "psrr_tone.npz").unlink()
    with pytest.raises(psrr.RecordError, match="psrr_tone_20k1"):
        psrr.write_record(run, tmp_path / "psrr_tone.md")


def test_absent_record_reads_as_none(tmp_path):
    assert psrr.read_record(tmp_path / "psrr_tone.md") is None


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "psrr_tone.md"
    path.write_text("This file is written by hand.\n| a | b |\n|---|---|\n")
    with pytest.raises(psrr.RecordError, match="table"):
        psrr.read_record(path)
