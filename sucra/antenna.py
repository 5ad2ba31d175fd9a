import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "antenna"
TIMEOUT = 900

# Magic prints each violation only after 'antennacheck debug'. The feedback
# count also holds every violation, so the two are compared.
SCRIPT = """crashbackups stop
if {{[catch {{
    drc off
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "the GDS holds no cell {cell}" }}
    load {cell}
    select top cell
    expand
    extract all
    feedback clear
    antennacheck debug
    antennacheck
    puts "ANTENNA FEEDBACK [feedback count]"
}} problem]}} {{ puts "ANTENNA ERROR $problem" }} else {{ puts "ANTENNA DONE" }}
quit -noprompt
"""

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+( contact)?)\s*$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)\s*$")
CELL = re.compile(r"^Cell: (\S+)\s*$")


class AntennaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    cell: str
    plane: str
    ratio: float
    limit: float


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise AntennaError(f"unreadable number in '{line}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise AntennaError(f"unreadable number in '{line}'")
    return value


def parse(log):
    lines = log.splitlines()
    errors = [line for line in lines if line.startswith("ANTENNA ERROR")]
    if errors:
        raise AntennaError(errors[0][len("ANTENNA "):])
    if "ANTENNA DONE" not in lines:
        raise AntennaError("Magic stopped before the end of the script")
    if "Running antenna checks." not in lines or "antennacheck finished." not in lines:
        raise AntennaError("antennacheck did not run to its end")
    counts = [line.split()[-1] for line in lines if line.startswith("ANTENNA FEEDBACK")]
    if len(counts) != 1 or not counts[0].isdigit():
        raise AntennaError("no feedback count")
    feedback = int(counts[0])

    # Each violation is a plane line followed by its ratio, after the cell it was found in.
    violations = []
    cell = None
    for index, line in enumerate(lines):
        match = CELL.match(line)
        if match:
            cell = match.group(1)
            continue
        match = VIOLATION.match(line)
        if not match:
            continue
        ratio = RATIO.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not ratio or cell is None:
            raise AntennaError(f"unread violation at line {index + 1}: '{line}'")
        violations.append(Violation(cell, match.group(1), _number(ratio.group(1), lines[index + 1]),
                                    _number(ratio.group(2), lines[index + 1])))
        cell = None
    if feedback and not violations:
        raise AntennaError(f"{feedback} antenna feedback areas, but no violation printed")
    return sorted(violations, key=lambda violation: violation.ratio, reverse=True)


def devices(folder):
    count = 0
    for path in Path(folder).glob("*.ext"):
        count += sum(1 for line in path.read_text().splitlines() if line.startswith("device "))
    return count


def check(cell, gds, folder):
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"no GDS {gds}; run signoff extract on the block's configuration")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.glob("*.ext"):
        path.unlink()
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"no Magic start-up file {rcfile}")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                             cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except FileNotFoundError:
        raise AntennaError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic ran longer than {TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / "antenna.log").write_text(log)
    if run.returncode != 0:
        raise AntennaError(f"Magic exited with {run.returncode}")
    violations = parse(log)
    if devices(folder) == 0:
        raise AntennaError("the extraction found no device, so no gate was checked")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sucra.antenna")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    status = 0
    for cell in arguments.cells:
        try:
            violations = check(cell, GDS / f"{cell}.gds", RUNS / cell)
        except (AntennaError, OSError) as error:
            print(f"{cell}: antenna check failed: {error}")
            status = 1
            continue
        if violations:
            status = 1
            print(f"{cell}: {len(violations)} antenna violations")
            for violation in violations:
                print(f"  {violation.cell} on {violation.plane}: ratio {violation.ratio:g} (limit {violation.limit:g})")
        else:
            print(f"{cell}: no antenna violation")
    return status


if __name__ == "__main__":
    sys.exit(main())
