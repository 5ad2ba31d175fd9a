import math

import numpy as np
import pytest

from sucra import bench, measure, model_fault, thd
from sucra.ngspice import SimulationError
from sucra.psrr import RecordError

VDD = 1.8
WAKEUP = bench.ROOT / "benches" / "wakeup.sp"


# DRIVEN COPIES OF A DECK

def test_driven_deck_replaces_the_logic_by_its_sources():
    sources = bench._enable_source(100.01e-6)
    text = bench._driven_deck(WAKEUP, sources)
    lines = text.splitlines()
    assert lines[0] == WAKEUP.read_text().splitlines()[0]
    assert "sucra_ctrl.spice" not in text
    start = lines.index(sources[0])
    assert lines[start:start + len(sources)] == sources
    assert bench._deck_params(text)["en0"] == "0"


def test_driven_deck_needs_the_logic_to_replace(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\n.include benches/fixture.spice\nVen en_src 0 {vdd}\n.end\n")
    with pytest.raises(SimulationError, match="includes no sucra_ctrl.spice"):
        bench._driven_deck(deck, bench._enable_source(100e-6))


def pwl_times(line):
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [float(value) for value in values[0::2]]


@pytest.mark.parametrize("edge", [100.01e-6, 150.01e-6])
def test_sources_rise_at_their_edges(edge):
    enable = bench._enable_source(edge)[1]
    assert enable.startswith("Ven en_src 0 pwl(0 {en0} ")
    assert pwl_times(enable)[1:] == pytest.approx([edge, edge + 1e-9], abs=1e-15)

    reset_end, run_edge = edge / 2, edge + 2 * bench.PERIOD
    rrl_en, rrl_run = bench._rrl_sources(reset_end, run_edge)
    assert rrl_en.startswith("Vrrl_en rrl_en_src 0 ")
    assert rrl_run.startswith("Vrrl_run rrl_run_src 0 ")
    assert pwl_times(rrl_en)[1:] == pytest.approx([reset_end, reset_end + 1e-9], abs=1e-15)
    assert pwl_times(rrl_run)[1:] == pytest.approx([run_edge, run_edge + 1e-9], abs=1e-15)


# DISTORTION RECIPE

class SineBench:
    """Stands in for the thd deck in ngspice: a sine at the pins and its amplified copy with harmonics."""

    def __init__(self, folder, second, third, applied=5e-3, stop=20.5e-3):
        self.folder = folder
        self.vdd = VDD
        self.figures = {}
        self.params = {}
        self.trimmed = False
        t = np.arange(0.0, stop + 1e-12, 0.5e-6)
        phase = 2 * math.pi * 100.0 * t
        self.vectors = {"time": t, "vref": np.full(t.size, VDD / 2),
                        "inp": VDD / 2 + applied / 2 * np.sin(phase), "inn": VDD / 2 - applied / 2 * np.sin(phase)}
        fundamental = 100 * applied
        self.vectors["out"] = VDD / 2 + fundamental * (np.sin(phase) + second * np.cos(2 * phase)
                                                       + third * np.sin(3 * phase))

    def trim(self):
        self.trimmed = True

    def set(self, **params):
        self.params.update(params)

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")

    def time(self):
        return self.vectors["time"]

    def voltage(self, node):
        return self.vectors[node]


@pytest.fixture
def environment(monkeypatch):
    for name, value in (("SIGNOFF_TEMP", "105"), ("SIGNOFF_CORNER", "ff_hot"), ("SIGNOFF_PROCESS", "ff")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("second, third", [(1e-4, 10 ** -4.5), (10 ** -4.5, 1e-4)])
def test_thd_recipe_reads_the_harmonics(tmp_path, environment, second, third):
    sine = SineBench(tmp_path, second, third)
    bench.thd(sine)

    # The period average over 50 us takes sinc(k f T) off each harmonic, under 0.002 dB here.
    assert sine.figures["h2_dbc"] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert sine.figures["h3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.01)
    assert sine.figures["thd_dbc"] == pytest.approx(10 * math.log10(second ** 2 + third ** 2), abs=0.01)
    assert sine.figures["gain"] == pytest.approx(100.0, rel=1e-3)
    assert sine.params == {"amplitude": "0.005", "frequency": "100", "t_stop": "0.0205"}
    saved = np.load(tmp_path / "thd.npz")
    assert float(saved["temp"]) == 105.0 and str(saved["process"]) == "ff"


def test_thd_recipe_fails_when_the_sine_misses_the_pins(tmp_path, environment):
    with pytest.raises(SimulationError, match="the input carries 2.5 mV"):
        bench.thd(SineBench(tmp_path, 1e-4, 1e-4, applied=2.5e-3))


def test_thd_recipe_fails_on_a_short_record(tmp_path, environment):
    with pytest.raises(measure.MeasureError):
        bench.thd(SineBench(tmp_path, 1e-4, 1e-4, stop=15e-3))


# DISTORTION RECORD

def write_point(run, folder, corner, vdd, thd_dbc, process="tt", cells="* extracted by Magic\n"):
    place = run / folder / "spec" / "thd" / corner
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(cells)
    np.savez(place / "thd.npz", gain=99.9, h2_dbc=thd_dbc - 1.0, h3_dbc=thd_dbc - 7.0, thd_dbc=thd_dbc,
             vdd=vdd, temp=27.0 if corner == "tt" else 105.0, process=process, corner=corner)


def test_record_gives_both_points(tmp_path):
    write_point(tmp_path, "tt", "tt", 1.8, -87.8)
    write_point(tmp_path, "ff_hot_low", "ff_hot_vdd_1.62", 1.62, -83.2, process="ff")
    output = tmp_path / "thd.md"
    thd.write_record(tmp_path, output)
    text = output.read_text()
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff_hot")]
    assert rows[0] == "| tt | tt | 1.8 V | 27 C | 99.90 | -88.8 dBc | -94.8 dBc | -87.8 dBc |"
    assert rows[1] == "| ff_hot | ff | 1.62 V | 105 C | 99.90 | -84.2 dBc | -90.2 dBc | -83.2 dBc |"
    assert "written by `make thd`" in text and "--at vdd=1.62" in text
    assert "static part" in text


def test_record_needs_both_points(tmp_path):
    write_point(tmp_path, "tt", "tt", 1.8, -87.8)
    with pytest.raises(RecordError, match="ff_hot"):
        thd.write_record(tmp_path, tmp_path / "thd.md")


def test_record_rejects_a_run_at_another_supply(tmp_path):
    write_point(tmp_path, "tt", "tt", 1.8, -87.8)
    write_point(tmp_path, "ff_hot_low", "ff_hot", 1.98, -83.2, process="ff")
    with pytest.raises(RecordError, match="1.98 V, not 1.62 V"):
        thd.write_record(tmp_path, tmp_path / "thd.md")


def test_record_rejects_runs_on_different_netlists(tmp_path):
    write_point(tmp_path, "tt", "tt", 1.8, -87.8)
    write_point(tmp_path, "ff_hot_low", "ff_hot_vdd_1.62", 1.62, -83.2, process="ff", cells="* schematic\n")
    with pytest.raises(RecordError, match="different netlists"):
        thd.write_record(tmp_path, tmp_path / "thd.md")


# MODEL UNDER THE CM1 FAULT

def write_log(run, corner, t_wake, error=0.5, negative_error=0.3, extra=""):
    place = run / "spec" / "model" / corner
    place.mkdir(parents=True)
    (place / "cells.spice").write_text("* extracted by Magic\n")
    figures = {"t_wake_transistor_us": t_wake, "t_wake_model_us": t_wake * (1 + error / 100),
               "wake_error_pct": error, "rms_error_mv": 15.0, "t_wake_negative_transistor_us": t_wake - 4,
               "t_wake_negative_model_us": t_wake - 4, "wake_error_negative_pct": negative_error,
               "f_slow_khz": 8.0, "t_zero_us": 0.4}
    (place / "command.log").write_text("model: no offset_rrl recipe yet\n"
                                       + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
                                       + extra)


@pytest.fixture
def fault_runs(tmp_path):
    clean, fault = tmp_path / "clean", tmp_path / "fault"
    for corner, t_wake in (("ss_cold", 148.3), ("tt", 127.6), ("ff_hot", 112.8)):
        write_log(clean, corner, t_wake)
        write_log(fault, corner, t_wake + 60)
    return clean, fault


def test_fault_record_gives_every_corner(fault_runs, tmp_path):
    output = tmp_path / "model_fault.md"
    model_fault.write_record(*fault_runs, output)
    rows = [line for line in output.read_text().splitlines() if line.startswith("| ss_cold")
            or line.startswith("| tt") or line.startswith("| ff_hot")]
    assert [row.split(" | ")[0] for row in rows] == ["| ss_cold", "| tt", "| ff_hot"]
    assert "| 148.3 / 149.0 us | 208.3 / 209.3 us | +60.0 / +60.3 us |" in rows[0]


@pytest.mark.parametrize("name", ["wake_error_pct", "wake_error_negative_pct"])
def test_fault_record_fails_when_the_model_misses(fault_runs, tmp_path, name):
    clean, fault = fault_runs
    (fault / "spec" / "model" / "tt" / "command.log").unlink()
    (fault / "spec" / "model" / "tt" / "cells.spice").unlink()
    (fault / "spec" / "model" / "tt").rmdir()
    errors = {"error": 20.0} if name == "wake_error_pct" else {"negative_error": 20.0}
    write_log(fault, "tt", 187.6, **errors)
    with pytest.raises(RecordError, match=f"by 20% \\({name}\\)"):
        model_fault.write_record(clean, fault, tmp_path / "model_fault.md")


def test_fault_record_needs_a_finished_bench(fault_runs, tmp_path):
    clean, fault = fault_runs
    log = fault / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text("model: no second pole shows below 139034 Hz\n")
    with pytest.raises(RecordError, match="did not finish at ff_hot"):
        model_fault.write_record(clean, fault, tmp_path / "model_fault.md")
    log.unlink()
    with pytest.raises(RecordError, match="no .*command.log"):
        model_fault.write_record(clean, fault, tmp_path / "model_fault.md")


def test_fault_record_rejects_a_garbled_figure(fault_runs, tmp_path):
    clean, fault = fault_runs
    log = clean / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("wake_error_pct = 0.5", "wake_error_pct = 0.5.1"))
    with pytest.raises(RecordError, match="is not a figure"):
        model_fault.write_record(clean, fault, tmp_path / "model_fault.md")


# THD RECORD FOR THE DATASHEET

def test_thd_record_is_read_back(tmp_path):
    note = "This file is written by `make thd` (sucra/thd.py) from runs at commit abc."
    table = ["| corner | process | VDD | temperature | gain | second harmonic | third harmonic | THD |",
             "|---|---|---|---|---|---|---|---|",
             "| tt | tt | 1.8 V | 27 C | 100.02 | -82.0 dBc | -89.9 dBc | -81.3 dBc |",
             "| ff_hot | ff | 1.62 V | 105 C | 99.96 | -83.8 dBc | -84.0 dBc | -80.7 dBc |"]
    path = tmp_path / "thd.md"
    path.write_text("\n".join(["# Distortion", "", note, ""] + table) + "\n")
    found_note, rows = thd.read_record(path)
    assert found_note == note
    assert rows == table[2:]
    assert thd.read_record(tmp_path / "none.md") is None

    # One row short, or no line saying which run wrote it, fails.
    path.write_text("\n".join(["# Distortion", "", note, ""] + table[:3]) + "\n")
    with pytest.raises(thd.RecordError):
        thd.read_record(path)
    path.write_text("\n".join(["# Distortion", ""] + table) + "\n")
    with pytest.raises(thd.RecordError):
        thd.read_record(path)
