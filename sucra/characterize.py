import argparse
import ast
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from sucra.bench import _inline
from sucra.ngspice import Session
from sucra.trim import code_bits

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/sucra.toml"
LIMITS = ROOT / "signoff" / "sucra.limits.toml"
DECK = ROOT / "benches" / "follower.sp"
TABLE = ROOT / "sucra" / "operating_points.py"
RUNS = ROOT / "build" / "sizing"
COMMAND = "make sizing"
HOLD_PHASE = 1
REGULATION = 10e-3  # largest follower error, V

# BSIM4 operating-point parameters, in the order of each table entry
PARAMETERS = ("id", "gm", "gds", "gmbs", "capbd", "capbs",
              "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb")

# DEVICES
# Each device of the sizing network is one instance of a leaf cell, given with its drain, gate and source nets.
# Where the network uses one entry for a symmetric set, the instance on the phase-1 path of FB stands for it.
INSTANCES = {
    "input": ("sucra_core", "XM3", "FOLD2 GATEBP TAILB"),
    "input_ref": ("sucra_core", "XM4", "FOLD1 GATEBN TAILB"),
    "input_other": ("sucra_core", "XM1", "FOLD1 GATEAP TAILA"),
    "tail": ("sucra_core", "XMTB", "TAILB IBN1 VSS"),
    "source_a": ("sucra_core", "XMP1A", "PSTACK1A IBP1 VDD"),
    "source_b": ("sucra_core", "XMP1B", "PSTACK1B IBP1 PSTACK1A"),
    "source_c": ("sucra_core", "XMP1C", "FOLD1 IBP1 PSTACK1B"),
    "pcascode_x1": ("sucra_core", "XMC1", "X1 VCP CASC1"),
    "pcascode_mirror": ("sucra_core", "XMC2", "MIRROR VCP CASC2"),
    "ncascode_x1": ("sucra_core", "XMC3", "X1 VCN NCASC1"),
    "ncascode_mirror": ("sucra_core", "XMC4", "MIRROR VCN NCASC2"),
    "mirror_x1_a": ("sucra_core", "XMN1A", "MDRAIN1 MIRROR NSTACK1A"),
    "mirror_x1_b": ("sucra_core", "XMN1B", "NSTACK1A MIRROR NSTACK1B"),
    "mirror_x1_c": ("sucra_core", "XMN1C", "NSTACK1B MIRROR NSTACK1C"),
    "mirror_x1_d": ("sucra_core", "XMN1D", "NSTACK1C MIRROR VSS"),
    "mirror_diode_a": ("sucra_core", "XMN2A", "MDRAIN2 MIRROR NSTACK2A"),
    "mirror_diode_b": ("sucra_core", "XMN2B", "NSTACK2A MIRROR NSTACK2B"),
    "mirror_diode_c": ("sucra_core", "XMN2C", "NSTACK2B MIRROR NSTACK2C"),
    "mirror_diode_d": ("sucra_core", "XMN2D", "NSTACK2C MIRROR VSS"),
    "switch_n": ("sucra_core", "XMSB1N", "GATEBP CKA1 FB"),
    "switch_p": ("sucra_core", "XMSB1P", "GATEBP CKA1B FB"),
    "demodulator": ("sucra_core", "XMO1", "CASC1 CKO1B FOLD1"),
    "mirror_chopper": ("sucra_core", "XMH1", "NCASC1 CKO1 MDRAIN1"),
    "a2_x1": ("sucra_amp23", "XMA1", "LOAD2 X1 TAIL2"),
    "a2_ref": ("sucra_amp23", "XMA2", "X2 REF2 TAIL2"),
    "a2_tail": ("sucra_amp23", "XMA3", "TAIL2 IBN2 VSS"),
    "a2_diode": ("sucra_amp23", "XML1", "LOAD2 LOAD2 VDD"),
    "a2_load": ("sucra_amp23", "XML2", "X2 LOAD2 VDD"),
    "a3_driver": ("sucra_amp23", "XMD3", "OUT X2 DRIVER"),
    "a3_switch": ("sucra_amp23", "XMDS", "DRIVER ENB VDD"),
    "a3_sink": ("sucra_amp23", "XMS3", "OUT IBN2 VSS"),
    "feedforward": ("sucra_amp23", "XMF", "OUT X1 VSS"),
}
DEVICES = tuple(INSTANCES)

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
TOKEN = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)|(\S+)")
ANALYSIS = re.compile(r"\s*\.(ac|dc|op|tran|noise|tf|disto|pz|sens)\b", re.IGNORECASE)


class CharacterizeError(ValueError):
    pass


# CORNERS

def corners(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    found = {}
    for corner in data.get("corner", []):
        name = corner.get("name")
        if name is None or name in found:
            raise CharacterizeError(f"{limits}: corner without a name or named twice ({name!r})")
        found[name] = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    if not found:
        raise CharacterizeError(f"{limits} holds no corner")
    return found


def check_header(text, corner, condition):
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not temp or not vdd:
        raise CharacterizeError(f"corner {corner}: header sets no .temp or no vdd")
    if float(temp.group(1)) != condition["temp"] or float(vdd.group(1)) != condition["vdd"]:
        raise CharacterizeError(f"corner {corner}: header is at {temp.group(1)} C and {vdd.group(1)} V,"
                                f" not at {condition['temp']:g} C and {condition['vdd']:g} V")


# NETLIST

def _statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """Instances of every subcircuit ('' for the top level): name -> (nets, model, parameters)."""
    cells = {"": {}}
    current = ""
    for line in _statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            cells[current] = {}
        elif word == ".ends":
            current = ""
        elif word[0] in "xm":
            positional, parameters = [], {}
            for key, value, word_alone in TOKEN.findall(line):
                if key:
                    parameters[key.lower()] = value.strip("'")
                else:
                    positional.append(word_alone)
            cells[current][positional[0].upper()] = (positional[1:-1], positional[-1].lower(), parameters)
    return cells


def instance_path(cells, target):
    """Instance names from the top level down to the one instance of a cell."""
    paths = _paths(cells, target, "", depth=8)
    if len(paths) != 1:
        raise CharacterizeError(f"{target} is instantiated {len(paths)} times in the follower, not once")
    return paths[0]


def _paths(cells, target, within, depth):
    paths = []
    for name, (_, model, _) in cells.get(within, {}).items():
        if model == target:
            paths.append([name])
        elif model in cells and depth > 0:
            paths += [[name] + below for below in _paths(cells, target, model, depth - 1)]
    return paths


def device_vectors(cells):
    """ngspice name of the BSIM4 device in each kit subcircuit, and its drawn W and L in um."""
    vectors, sizes = {}, {}
    for device, (cell, instance, nets) in INSTANCES.items():
        found = cells.get(cell, {}).get(instance)
        if found is None:
            raise CharacterizeError(f"device {device}: no instance {instance} in {cell}")
        terminals, model, parameters = found
        if not MOS_MODEL.fullmatch(model):
            raise CharacterizeError(f"device {device}: {cell} {instance} is a {model}, not a kit MOS")
        if [net.upper() for net in terminals[:3]] != nets.split():
            raise CharacterizeError(f"device {device}: {cell} {instance} connects {' '.join(terminals[:3])},"
                                    f" not {nets}")
        try:
            sizes[device] = (float(parameters["w"]), float(parameters["l"]))
        except (KeyError, ValueError):
            raise CharacterizeError(f"device {device}: {cell} {instance} has no plain W and L") from None
        path = instance_path(cells, cell) + [instance]
        vectors[device] = "m." + ".".join(path).lower() + ".m" + model
    return vectors, sizes


# SIMULATION

def follower_run(corner, runs):
    folder = Path(runs) / corner
    # The schematic keeps the device names that the table reads; the extracted core renames them.
    command = ["signoff", "sim", CONFIGURATION, "follower", "--corner", corner, "--schematic",
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # A network being re-solved may miss the phase margin row; the operating point still holds.
    measured = re.search(r"^row phase_margin, (met|missed) ", done.stdout, re.MULTILINE)
    if done.returncode != 0 and not measured:
        raise CharacterizeError(f"corner {corner}: '{' '.join(command)}' exited with {done.returncode}\n"
                                + done.stdout + done.stderr)
    run = folder / "spec" / "follower" / corner
    log = run / "command.log"
    if not log.exists():
        raise CharacterizeError(f"corner {corner}: the follower run left no {log}")
    codes = re.findall(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
    if len(codes) != 1:
        raise CharacterizeError(f"corner {corner}: {log} prints {len(codes)} trim codes, not one")
    return run, int(codes[0])


def compose(run, code, corner):
    lines = DECK.read_text().splitlines()
    body = [line for line in _inline(lines[1:]) if line.strip().lower() != ".end" and not ANALYSIS.match(line)]
    text = [lines[0],
            f"* corner {corner}, trim code {code}, choppers held in phase {HOLD_PHASE}",
            f".include {(run / 'header.spice').resolve()}",
            f".include {(run / 'cells.spice').resolve()}"] + body + [".op", ".end"]
    return "\n".join(text) + "\n"


def operating_point(session, deck, code, vectors):
    session.load(deck)
    bits = {f"trim{k}": bit for k, bit in enumerate(code_bits(code))}
    for name, value in dict(bits, hold_phase=HOLD_PHASE, tester=0).items():
        session.command(f"alterparam {name}={value}")
    session.command("reset")
    session.command("op")

    # A false operating point would size the network for a circuit that does not exist.
    error = float(session.vector("v(out)")[0] - session.vector("v(vref)")[0])
    if abs(error) > REGULATION:
        raise CharacterizeError(f"{deck}: the follower is out of regulation, OUT - VREF = {error:.4g} V")

    points = {}
    for device, vector in vectors.items():
        points[device] = tuple(float(session.vector(f"@{vector}[{name}]")[0]) for name in PARAMETERS)
    session.command("remcirc")
    return points


def characterize(runs=RUNS, limits=LIMITS):
    conditions = corners(limits)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    prepared = {}
    for corner, condition in conditions.items():
        run, code = follower_run(corner, runs)
        check_header((run / "header.spice").read_text(), corner, condition)
        deck = runs / corner / "operating_point.sp"
        deck.write_text(compose(run, code, corner))
        cells = read_netlist(deck.read_text() + (run / "cells.spice").read_text())
        prepared[corner] = (deck, code) + device_vectors(cells)

    sizes = prepared[next(iter(prepared))][3]
    if any(entry[3] != sizes for entry in prepared.values()):
        raise CharacterizeError("the corners' netlists hold different device sizes")

    # One session for every corner
    session = Session(runs / "ngspice.log")
    table = {}
    for corner, (deck, code, vectors, _) in prepared.items():
        conditions[corner]["code"] = code
        table[corner] = operating_point(session, deck, code, vectors)
    session.close()
    return conditions, sizes, table


# TABLE FILE

def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterizeError(f"{value!r} is not a finite number")
    return f"{float(value):.5e}"


def check_table(conditions, sizes, table, devices=DEVICES):
    if not isinstance(table, dict) or not table or set(table) != set(conditions):
        raise CharacterizeError("the operating points and the corners name different corners")
    for corner, points in table.items():
        for key in ("process", "vdd", "temp", "code"):
            if key not in conditions[corner]:
                raise CharacterizeError(f"corner {corner}: no {key}")
        if set(points) != set(devices):
            missing = sorted(set(devices) - set(points)) or sorted(set(points) - set(devices))
            raise CharacterizeError(f"corner {corner}: device {missing[0]!r} is missing or unknown")
        for device, values in points.items():
            if not isinstance(values, tuple) or len(values) != len(PARAMETERS):
                raise CharacterizeError(f"corner {corner}: device {device!r} needs {len(PARAMETERS)} numbers")
            for value in values:
                try:
                    _number(value)
                except CharacterizeError as error:
                    raise CharacterizeError(f"corner {corner}: device {device!r}: {error}") from None
    for device in devices:
        if not isinstance(sizes.get(device), tuple) or len(sizes[device]) != 2:
            raise CharacterizeError(f"device {device!r} has no W and L")


def format_table(conditions, sizes, table, devices=DEVICES):
    check_table(conditions, sizes, table, devices)
    lines = [f"# Generated by `{COMMAND}` (python3 -m sucra.characterize). Do not edit.",
             "# Operating point of the unity-gain follower of benches/follower.sp with the real bias, trimmed by the",
             f"# tester at each process, choppers held in phase {HOLD_PHASE}, one ngspice .op at each corner of"
             " signoff/sucra.limits.toml.",
             "# Each entry: " + ", ".join(PARAMETERS[:6]) + ", then the BSIM4 charge derivatives",
             "# " + " ".join(PARAMETERS[6:10]) + ", " + " ".join(PARAMETERS[10:14]) + ", "
             + " ".join(PARAMETERS[14:18]) + ", " + " ".join(PARAMETERS[18:]) + " (A, S and F).",
             "",
             "CONDITIONS = {"]
    for corner, condition in conditions.items():
        lines.append(f'    "{corner}": {{"process": "{condition["process"]}", "vdd": {float(condition["vdd"])!r},'
                     f' "temp": {float(condition["temp"])!r}, "code": {int(condition["code"])}}},')
    lines += ["}", "", "# drawn W and L in um", "SIZES = {"]
    for device in devices:
        width, length = sizes[device]
        lines.append(f'    "{device}": ({float(width)!r}, {float(length)!r}),')
    lines += ["}", "", "OPERATING_POINTS = {"]
    for corner in conditions:
        lines.append(f'    "{corner}": {{')
        for device in devices:
            numbers = ", ".join(_number(value) for value in table[corner][device])
            lines.append(f'        "{device}": ({numbers}),')
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines) + "\n"


def read_table(text, devices=DEVICES):
    try:
        tree = ast.parse(text)
    except SyntaxError as error:
        raise CharacterizeError(f"table does not parse: {error}") from None
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            try:
                found[node.targets[0].id] = ast.literal_eval(node.value)
            except ValueError:
                raise CharacterizeError(f"{node.targets[0].id} holds a value that is not a literal") from None
    for name in ("CONDITIONS", "SIZES", "OPERATING_POINTS"):
        if name not in found:
            raise CharacterizeError(f"table has no {name}")
    check_table(found["CONDITIONS"], found["SIZES"], found["OPERATING_POINTS"], devices)
    return found["CONDITIONS"], found["SIZES"], found["OPERATING_POINTS"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.characterize")
    parser.add_argument("--output", default=str(TABLE))
    parser.add_argument("--runs", default=str(RUNS))
    arguments = parser.parse_args(argv)
    try:
        text = format_table(*characterize(arguments.runs))
        read_table(text)
    except (CharacterizeError, OSError, ValueError, RuntimeError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
