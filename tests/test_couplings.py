import pytest

from sucra import couplings
from sucra.couplings import CouplingError

CLOCKS = ("CKA1", "CKA2")
GATES = ("GATEAP", "GATEAN")

# A made-up flat netlist in Magic's form: ports in capitals, inner nets in lower case.
NETLIST = """* made-up core, extracted by Magic
.subckt core VSS INP CKA1 CKA2
X0 INP CKA1 gateap VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 INP CKA2 gatean VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 CKA1 gateap 2.0e-15
Cw1 gatean CKA1 1.0f
Cw2 CKA2 gateap 0.5e-15
Cw3 CKA2 gatean 0.25e-15
Cw4 gatean CKA2
+ 0.25e-15
Cw5 CKA1 CKA2 9.0e-15
Cw6 VSS gateap 100e-15
.ends core
"""


def table(text=NETLIST):
    return couplings.couplings(text, CLOCKS, GATES)


# COUPLINGS

def test_known_couplings_in_both_orders_and_summed():
    found = table()
    assert found["CKA1"]["GATEAP"] == pytest.approx(2.0e-15)
    assert found["CKA1"]["GATEAN"] == pytest.approx(1.0e-15)
    assert found["CKA2"]["GATEAP"] == pytest.approx(0.5e-15)
    assert found["CKA2"]["GATEAN"] == pytest.approx(0.5e-15)


def test_spread_of_a_known_row():
    found = table()
    assert couplings.spread(found["CKA1"]) == pytest.approx(100.0)
    assert couplings.spread(found["CKA2"]) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [(1.0, 1.25), (1.25, 1.0)])
def test_spread_takes_the_larger_over_the_smaller_in_either_order(values):
    row = dict(zip(GATES, values))
    assert couplings.spread(row) == pytest.approx(25.0)


def test_missing_coupling_gives_an_unbounded_spread():
    text = NETLIST.replace("Cw1 gatean CKA1 1.0f\n", "")
    assert couplings.spread(table(text)["CKA1"]) == float("inf")


def test_wiring_sums_every_capacitor_on_the_net():
    totals = couplings.wiring(NETLIST, ["GATEAP", "CKA2"])
    assert totals["GATEAP"] == pytest.approx(102.5e-15)
    assert totals["CKA2"] == pytest.approx(10.0e-15)


# LIMIT

def test_main_fails_when_the_core_has_no_port_b_gates(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert couplings.main([str(path)]) == 1
    assert "no node CKA1B, CKA2B, GATEBP, GATEBN" in capsys.readouterr().out


def test_main_passes_a_balanced_netlist(tmp_path, capsys):
    lines = [".subckt core CKA1 CKA1B CKA2 CKA2B gateap gatean gatebp gatebn"]
    count = 0
    for clock in couplings.CLOCKS:
        for gate, value in zip(couplings.GATES, ("1.00f", "1.05f", "0.98f", "1.02f")):
            lines.append(f"Cw{count} {clock} {gate.lower()} {value}")
            count += 1
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines + [".ends core", ""]))
    assert couplings.main([str(path), "--limit", "10"]) == 0
    assert couplings.main([str(path), "--limit", "5"]) == 1
    assert "spread above 5%" in capsys.readouterr().out


# BROKEN INPUT

def test_garbled_value_fails():
    with pytest.raises(CouplingError, match="unreadable"):
        table(NETLIST.replace("2.0e-15", "2.0e-1x5"))


def test_negative_value_fails():
    with pytest.raises(CouplingError, match="not positive"):
        table(NETLIST.replace("2.0e-15", "-2.0e-15"))


def test_capacitor_without_value_fails():
    with pytest.raises(CouplingError, match="two nodes and a value"):
        table(NETLIST.replace("Cw0 CKA1 gateap 2.0e-15", "Cw0 CKA1 gateap"))


def test_missing_gate_node_fails():
    with pytest.raises(CouplingError, match="GATEAN"):
        table(NETLIST.replace("gatean", "gate_an"))


def test_netlist_without_capacitors_fails():
    with pytest.raises(CouplingError, match="no capacitor"):
        table(".subckt core CKA1 CKA2 gateap gatean\n.ends core\n")


def test_missing_file_fails(tmp_path, capsys):
    assert couplings.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().out
