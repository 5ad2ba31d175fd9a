import os
import subprocess
import sys

import numpy as np
import pytest

from sucra import bench, logic
from sucra.measure import MeasureError
from sucra.ngspice import Session, SimulationError

VDD = 1.8
FINAL = 0.5
T_ENABLE = 100e-6 + 9e-9
T_VALID = 300e-6 + 9e-9
STEP_DELAY = 20e-6
I_OFF = 2e-9
I_REFERENCE_OFF = 0.1e-9
I_ON = 100e-6


class WakeBench:
    """Stands in for a finished ngspice run of the wakeup deck."""

    def __init__(self, folder, en=T_ENABLE, valid=T_VALID):
        self.vdd = VDD
        self.folder = folder
        self.deck = bench.ROOT / "benches" / "wakeup.sp"
        self.path = folder / "wakeup.run.sp"
        self.path.write_text(bench.LOGIC_DECK.read_text())
        self.defaults = {"vin": "5m", "chop": "1", "hold_phase": "1"}
        self.figures = {}
        self.trimmed = False
        self.t = np.linspace(0.0, 505e-6, 50501)
        self.en = edge(self.t, en)
        self.valid = edge(self.t, valid)
        self.output = np.where(self.t >= T_ENABLE + STEP_DELAY, FINAL, 0.0)

    def trim(self):
        self.trimmed = True

    def run(self):
        if not self.trimmed:
            raise AssertionError("the recipe ran before the trim")

    def time(self):
        return self.t

    def voltage(self, node):
        vectors = {"out": VDD / 2 + self.output, "vref": np.full_like(self.t, VDD / 2),
                   "vdd_pin": np.full_like(self.t, VDD), "en": self.en, "valid": self.valid,
                   "xsucra.xamp.ready": edge(self.t, T_ENABLE + 15e-6)}
        if node not in vectors:
            raise SimulationError(f"no vector 'v({node})'")
        return vectors[node]

    def current(self, source):
        enabled = self.t >= T_ENABLE
        currents = {"vsupply": -np.where(enabled, I_ON, I_OFF),
                    "vref_src": -np.where(enabled, 0.0, I_REFERENCE_OFF)}
        return currents[source]


def edge(t, at):
    if at is None:
        return np.zeros_like(t)
    return VDD * np.clip((t - at) / 1e-8 + 0.5, 0.0, 1.0)


# FIGURES

def test_figures_count_from_en_at_the_pin(tmp_path):
    wake = WakeBench(tmp_path)
    bench.wakeup(wake)

    # A step's period average is within 0.5% once 99.5% of a period has passed.
    t_wake = STEP_DELAY + 0.995 * bench.PERIOD
    assert wake.figures["t_wake_us"] == pytest.approx(t_wake * 1e6, abs=0.02)
    assert wake.figures["t_valid_margin_us"] == pytest.approx((T_VALID - T_ENABLE - t_wake) * 1e6, abs=0.02)
    assert wake.figures["gain"] == pytest.approx(FINAL / 5e-3, rel=1e-9)
    assert wake.figures["p_uw"] == pytest.approx(VDD * I_ON * 1e6, rel=1e-9)
    assert wake.figures["ipd_na"] == pytest.approx((I_OFF + I_REFERENCE_OFF) * 1e9, rel=1e-9)
    assert (tmp_path / "sucra_ctrl.vvp").exists()


def test_valid_before_the_output_settles_gives_a_negative_margin(tmp_path):
    wake = WakeBench(tmp_path, valid=T_ENABLE + 50e-6)
    bench.wakeup(wake)
    assert wake.figures["t_valid_margin_us"] < 0


# EDGES THAT ARE MISSING OR MISPLACED

def test_valid_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="never rises"):
        bench.wakeup(WakeBench(tmp_path, valid=None))


def test_en_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="never rises"):
        bench.wakeup(WakeBench(tmp_path, en=None))


def test_en_away_from_a_ck1_edge_fails(tmp_path):
    with pytest.raises(SimulationError, match="not at a CK1 edge"):
        bench.wakeup(WakeBench(tmp_path, en=T_ENABLE + 17e-6))


def test_en_before_a_long_power_down_fails(tmp_path):
    with pytest.raises(SimulationError, match="before 50 us of power-down"):
        bench.wakeup(WakeBench(tmp_path, en=9e-9))


def test_missing_vector_fails(tmp_path):
    class Unsaved(WakeBench):
        def voltage(self, node):
            if node == "valid":
                raise SimulationError("no vector 'v(valid)'")
            return super().voltage(node)

    with pytest.raises(SimulationError, match="valid"):
        bench.wakeup(Unsaved(tmp_path))


# LOGIC BUILD

def test_logic_compiles_into_the_bench_folder(tmp_path):
    program = bench.compile_logic(tmp_path)
    assert program == tmp_path / "sucra_ctrl.vvp"
    assert '"sucra_ctrl"' in program.read_text()


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="iverilog not found"):
        bench.compile_logic(tmp_path)


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOGIC", tmp_path / "sucra_ctrl.sv")
    with pytest.raises(SimulationError, match="no RTL"):
        bench.compile_logic(tmp_path)


def test_garbled_rtl_fails_and_leaves_no_program(tmp_path, monkeypatch):
    source = tmp_path / "sucra_ctrl.sv"
    source.write_text("module sucra_ctrl (input logic CK1\nendmodule\n")
    stale = tmp_path / "sucra_ctrl.vvp"
    stale.write_text("stale\n")
    monkeypatch.setattr(bench, "LOGIC", source)
    with pytest.raises(SimulationError, match="iverilog failed"):
        bench.compile_logic(tmp_path)
    assert not stale.exists()


# LOGIC IN A RUN FOLDER WITH CAPITALS

class LogicDeck:
    """A run folder and its composed deck, as prepare_logic sees them."""

    def __init__(self, folder, model_line=None):
        folder.mkdir(parents=True, exist_ok=True)
        self.folder = folder
        self.path = folder / "wakeup.run.sp"
        text = bench.LOGIC_DECK.read_text()
        if model_line is not None:
            text = "\n".join(model_line if line.startswith(".model sucra_ctrl ") else line
                             for line in text.splitlines())
        self.path.write_text(text)


def test_deck_names_the_program_in_lowercase_and_relative():
    models = [line for line in bench.LOGIC_DECK.read_text().splitlines() if "d_cosim" in line and line.startswith(".model")]
    assert len(models) == 1
    assert 'sim_args=["sucra_ctrl.vvp"]' in models[0]


def test_logic_loads_in_a_folder_with_capitals(tmp_path):
    deck = LogicDeck(tmp_path / "Runs" / "WakeUp")
    assert bench.prepare_logic(deck) == deck.folder / "sucra_ctrl.vvp"


def test_absolute_name_that_ngspice_lowercases_fails(tmp_path):
    folder = tmp_path / "RunFolder"
    line = f'.model sucra_ctrl d_cosim simulation="ivlng" sim_args=["{folder}/sucra_ctrl.vvp"]'
    with pytest.raises(SimulationError, match="d_cosim would open .*runfolder"):
        bench.prepare_logic(LogicDeck(folder, line))


def test_deck_without_a_program_fails(tmp_path):
    line = '.model sucra_ctrl d_cosim simulation="ivlng"'
    with pytest.raises(SimulationError, match="names 0 programs"):
        bench.prepare_logic(LogicDeck(tmp_path, line))


def test_program_that_icarus_cannot_load_fails_before_the_run(tmp_path, monkeypatch):
    def garbled(folder):
        program = folder / "sucra_ctrl.vvp"
        program.write_text("not a program\n")
        return program

    monkeypatch.setattr(bench, "compile_logic", garbled)
    with pytest.raises(SimulationError, match="Icarus cannot load 'sucra_ctrl.vvp'"):
        bench.prepare_logic(LogicDeck(tmp_path / "RunFolder"))


def test_missing_vvp_fails(tmp_path, monkeypatch):
    which = bench.shutil.which
    monkeypatch.setattr(bench.shutil, "which", lambda name: None if name == "vvp" else which(name))
    with pytest.raises(SimulationError, match="vvp not found"):
        bench.prepare_logic(LogicDeck(tmp_path))


# LIBRARIES THROUGH WHICH D_COSIM STARTS ICARUS

def test_missing_library_folder_fails_before_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "NGSPICE_LIBRARIES", tmp_path / "made" / "up")
    with pytest.raises(SimulationError, match="d_cosim cannot start Icarus .*no library ivlng"):
        bench.prepare_logic(LogicDeck(tmp_path / "RunFolder"))


def test_library_that_does_not_load_fails(tmp_path, monkeypatch):
    folder = tmp_path / "libraries"
    folder.mkdir()
    (folder / "ivlng.so").write_text("not a library\n")
    monkeypatch.setattr(logic, "NGSPICE_LIBRARIES", folder)
    with pytest.raises(SimulationError, match="ivlng.so does not load"):
        bench.prepare_logic(LogicDeck(tmp_path / "RunFolder"))


def test_shim_without_icarus_library_fails(tmp_path, monkeypatch):
    folder = tmp_path / "libraries"
    folder.mkdir()
    for name in ("ivlng.so", "ivlng.vpi"):
        (folder / name).symlink_to(logic.NGSPICE_LIBRARIES / name)
    monkeypatch.setattr(logic, "NGSPICE_LIBRARIES", folder)
    with pytest.raises(SimulationError, match="no library libvvp"):
        bench.prepare_logic(LogicDeck(tmp_path / "RunFolder"))


def test_program_that_icarus_library_cannot_run_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="libvvp stopped on missing.vvp"):
        logic.check_cosimulation(tmp_path, "missing.vvp")


# The logic runs under ngspice in a child process, because Icarus starts once in a process. The
# time-out only turns a hang into a failure.
ALONE = """
import sys
from pathlib import Path
from sucra import bench, measure
run = bench.Bench("logic_alone", Path(sys.argv[1]))
bench.prepare_logic(run)
run.run()
t = run.time()
for node in ("en_src", "valid", "rrl_en_src", "rrl_run_src"):
    print(measure.rising_edge(t, run.voltage(node), 0.9))
"""


def test_logic_runs_under_ngspice_in_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Runs" / "WakeUp"
    folder.mkdir(parents=True)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_HEADER=str(empty),
                       SIGNOFF_NETLIST=str(empty), PYTHONPATH=str(bench.ROOT))
    environment.pop("SUCRA_SCHEMATIC_LEAVES", None)
    result = subprocess.run([sys.executable, "-c", ALONE, str(bench.ROOT / "tests" / "cases" / "sucra_ctrl_alone.sp")],
                            cwd=bench.ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    t_enable, t_valid, t_rrl_enable, t_rrl_run = (float(word) for word in result.stdout.split())

    # RST_N rises at 2 us and the registers leave reset at the CK1 edge at 100 us. EN_REQ is already
    # high, so EN follows two edges later at 200 us, VALID four edges after EN, and RRL_RUN two after
    # it. RRL_EN takes the write at the edge at 150 us.
    assert t_enable == pytest.approx(200e-6, abs=0.1e-6)
    assert t_valid == pytest.approx(400e-6, abs=0.1e-6)
    assert t_rrl_enable == pytest.approx(150e-6, abs=0.1e-6)
    assert t_rrl_run == pytest.approx(300e-6, abs=0.1e-6)


# TESTER'S COPY OF THE DECK

def test_tester_copy_drives_the_pins_of_the_logic_in_its_place():
    lines = (bench.ROOT / "benches" / "wakeup.sp").read_text().splitlines()
    copy = bench._without_logic(lines)
    at = lines.index(".include benches/sucra_ctrl.spice")
    assert copy[:at] == lines[:at]
    assert copy[at:at + 3] == ["Ven en_src 0 {vdd}", "Vrrl_en rrl_en_src 0 0", "Vrrl_run rrl_run_src 0 0"]
    assert copy[at + 3:] == lines[at + 1:]


def test_decks_without_logic_stay_as_they_are():
    for deck in ("offset", "startup", "trim", "noise", "wakeup_ramp"):
        lines = (bench.ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
        assert bench._without_logic(lines) == lines


# CO-SIMULATION THAT DID NOT START

@pytest.mark.parametrize("line, fatal", [
    ("stdout Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 8/0.", True),
    ("stdout Instance: alogic   Message: d_cosim failed to load simulation binary ivlng.", True),
    ("stdout Instance: alogic   Message: XSPICE time is behind vtime:", True),
    ("stdout Reducing trtol to 1 for xspice 'A' devices", False),
    ("stdout Override trtol to 7 for xspice 'A' devices", False),
])
def test_session_fails_on_a_co_simulation_that_did_not_start(line, fatal):
    session = Session.__new__(Session)
    session.lines, session.errors, session.log = [], [], None
    session._on_char(line.encode(), 0, None)
    assert bool(session.errors) == fatal
