import argparse
import sys
from pathlib import Path

from sucra.bench import _number as spice_number
from sucra.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "sucra_core.spice"
CLOCKS = ("CKA1", "CKA1B", "CKA2", "CKA2B")
GATES = ("GATEAP", "GATEAN", "GATEBP", "GATEBN")
LIMIT_PCT = 10.0


class CouplingError(ValueError):
    pass


def _lines(text):
    """Netlist lines with their continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            joined.append((number, stripped))
    return joined


def read(text):
    """The capacitors of a flat extracted netlist, and every node it names, in capitals."""
    capacitors = []
    nodes = set()
    for number, line in _lines(text):
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            nodes.update(word.upper() for word in words[2:] if "=" not in word)
        elif kind == "C":
            if len(words) < 4 or "=" in words[3]:
                raise CouplingError(f"line {number}: a capacitor needs two nodes and a value: '{line}'")
            try:
                value = spice_number(words[3])
            except SimulationError:
                raise CouplingError(f"line {number}: unreadable capacitance '{words[3]}'") from None
            if not value > 0.0:
                raise CouplingError(f"line {number}: capacitance {words[3]} is not positive")
            first, second = words[1].upper(), words[2].upper()
            capacitors.append((first, second, value))
            nodes.update((first, second))
        elif kind in "XMRD":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes.update(word.upper() for word in terminals)
    if not capacitors:
        raise CouplingError("the netlist holds no capacitor")
    return capacitors, nodes


def couplings(text, clocks=CLOCKS, gates=GATES):
    """Capacitance in F between each clock and each gate node, summed over both orders."""
    capacitors, nodes = read(text)
    missing = [node for node in (*clocks, *gates) if node.upper() not in nodes]
    if missing:
        raise CouplingError(f"the netlist has no node {', '.join(missing)}")
    table = {clock: {gate: 0.0 for gate in gates} for clock in clocks}
    for first, second, value in capacitors:
        for clock in clocks:
            for gate in gates:
                if {first, second} == {clock.upper(), gate.upper()}:
                    table[clock][gate] += value
    return table


def wiring(text, nets):
    """Total capacitance in F on each net, from every capacitor that touches it."""
    capacitors, nodes = read(text)
    missing = [net for net in nets if net.upper() not in nodes]
    if missing:
        raise CouplingError(f"the netlist has no node {', '.join(missing)}")
    totals = {net: 0.0 for net in nets}
    for first, second, value in capacitors:
        if first == second:
            continue
        for net in nets:
            if net.upper() in (first, second):
                totals[net] += value
    return totals


def spread(row):
    """Largest over smallest coupling of one clock, minus one, in percent."""
    low, high = min(row.values()), max(row.values())
    if low <= 0.0:
        return float("inf")
    return 100.0 * (high / low - 1.0)


def format_table(table):
    gates = list(next(iter(table.values())))
    lines = ["clock   " + "".join(f"{gate:>9}" for gate in gates) + "   spread"]
    for clock, row in table.items():
        values = "".join(f"{row[gate] * 1e15:9.3f}" for gate in gates)
        lines.append(f"{clock:<8}{values}  {spread(row):6.1f}%")
    lines.append("(fF)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.couplings",
                                     description="Chop clock couplings onto the input gates of the extracted core.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest spread of one clock, percent")
    parser.add_argument("--nets", nargs="*", default=[], help="nets whose total wiring is printed too")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist)
    try:
        if not path.is_file():
            raise CouplingError(f"no netlist {path}; run signoff extract signoff/sucra_core.toml")
        text = path.read_text()
        table = couplings(text)
        totals = wiring(text, arguments.nets)
    except CouplingError as error:
        print(f"couplings: {error}")
        return 1
    print(format_table(table))
    for net, value in totals.items():
        print(f"{net} wiring {value * 1e15:.2f} fF")
    wide = [clock for clock, row in table.items() if spread(row) > arguments.limit]
    if wide:
        print(f"spread above {arguments.limit:g}% for {', '.join(wide)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
