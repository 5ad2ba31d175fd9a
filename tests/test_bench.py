import pytest

from sucra import bench
from sucra.ngspice import SimulationError


@pytest.mark.parametrize("text, value", [
    ("5m", 5e-3), ("100u", 100e-6), ("150n", 150e-9), ("1meg", 1e6), ("2k", 2e3), ("1.8", 1.8), ("-3e-6", -3e-6),
])
def test_number_reads_spice_suffixes(text, value):
    assert bench._number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "five", "5 m", "{vdd}", "1..2"])
def test_number_rejects_garbled_text(text):
    with pytest.raises(SimulationError, match="cannot read"):
        bench._number(text)


def test_deck_params_keep_literals_and_skip_expressions():
    text = "title\n.param vin=5m chop=1 hold_phase=2\n.param level={vdd / 2}\nR1 a b 1k\n"
    assert bench._deck_params(text) == {"vin": "5m", "chop": "1", "hold_phase": "2"}


def test_inline_rejects_a_missing_include(tmp_path):
    with pytest.raises(SimulationError, match="missing include"):
        bench._inline([f".include {tmp_path / 'nothing.spice'}"])


def test_inline_expands_project_files_and_keeps_kit_paths(tmp_path):
    kit_file = tmp_path / "kit.spice"
    kit_file.write_text("* kit\n")
    lines = bench._inline([".include spice/sucra.spice", f".include {kit_file}"])
    assert any(line.startswith(".subckt sucra ") for line in lines)
    assert lines[-1] == f".include {kit_file}"


def test_measure_param_needs_the_deck_to_set_it():
    class Deck:
        defaults = {"vin": "5m"}
        deck = bench.ROOT / "benches" / "wakeup.sp"

    assert bench.measure_param(Deck, "vin") == pytest.approx(5e-3)
    with pytest.raises(SimulationError, match="sets no t_on"):
        bench.measure_param(Deck, "t_on")


# LEAVES BESIDE A DRAWN CORE

def test_schematic_leaves_only_when_asked(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sucra_core VDD VSS\n.ends\n")
    monkeypatch.delenv("SUCRA_SCHEMATIC_LEAVES", raising=False)
    assert bench._schematic_leaves(netlist) == []


def test_schematic_leaves_fill_in_what_the_netlist_lacks(tmp_path, monkeypatch):
    folder = tmp_path / "leaves"
    folder.mkdir()
    for leaf in bench.LEAVES:
        (folder / f"{leaf}.spice").write_text(f".subckt {leaf} A\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* extracted\n.SUBCKT sucra_core VDD VSS\n.ends\n.subckt sucra_clk A\n.ends\n")
    monkeypatch.setenv("SUCRA_SCHEMATIC_LEAVES", str(folder))
    names = [path.name for path in bench._schematic_leaves(netlist)]
    assert names == ["sucra_amp23.spice", "sucra_bias.spice", "sucra_divider.spice", "sucra_rrl.spice"]


def test_schematic_leaves_fail_on_a_missing_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sucra_core VDD VSS\n.ends\n")
    monkeypatch.setenv("SUCRA_SCHEMATIC_LEAVES", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="no netlist .*sucra_amp23"):
        bench._schematic_leaves(netlist)
