import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sucra import model as behaviour

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sucra_ctrl.sv"
MODEL = ROOT / "model" / "sucra_model.sv"
RESET_BENCH = ROOT / "tb" / "sucra_ctrl_reset.sv"
LOGIC_BENCH = ROOT / "tb" / "sucra_ctrl_bench.sv"
BUILD_JOBS = 2

# The settling count judges both signs of the specification's 5 mV and of a small input.
INPUTS = (1e-3, -1e-3, 5e-3, -5e-3)

# ngspice's library folder, compiled into d_cosim and into its Icarus shim.
NGSPICE_LIBRARIES = Path("/usr/local/lib/ngspice")
COSIMULATION_CHECK_SECONDS = 60

_CHECKED = re.compile(r"cycles checked against the reference: (\d+),")
_SETTLING = re.compile(r"VALID-high periods checked against settling: (\d+),")
_WRITES = re.compile(r"ripple-reduction writes: \d+, at (\d+) edges with EN low, (\d+) with EN high, "
                     r"RRL_RUN high for (\d+) cycles")


class LogicError(RuntimeError):
    pass


# RUNNING TOOLS
def _run(command, folder, log):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    path = Path(folder) / log
    path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise LogicError(f"{Path(command[0]).name} stopped with status {result.returncode}, see {path}\n{tail}")
    return result.stdout


def _count(text, name):
    pattern = re.compile(rf"{name} = (\d+)")
    values = [pattern.fullmatch(line.strip()) for line in text.splitlines() if line.strip().startswith(f"{name} ")]
    if len(values) != 1 or values[0] is None:
        raise LogicError(f"expected one line '{name} = N' in the bench's output, found {len(values)} or garbled")
    return int(values[0].group(1))


def _context(text, pattern, what):
    found = pattern.search(text)
    if found is None:
        raise LogicError(f"the bench printed no count of {what}")
    count = int(found.group(1))
    if count == 0:
        raise LogicError(f"the bench checked no {what}")
    return count


# ICARUS RESET TEST
def reset_test(folder, rtl=RTL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _run(["iverilog", "-g2012", "-o", "reset.vvp", str(Path(rtl).resolve()), str(RESET_BENCH)], folder, "iverilog.log")
    text = _run(["vvp", "-n", "reset.vvp"], folder, "vvp.log")
    return _count(text, "unknown_outputs")


# VERILATOR BENCH
@dataclasses.dataclass
class BenchCounts:
    mismatches: int
    unsettled: int

    @property
    def failures(self):
        return self.mismatches + self.unsettled


def logic_bench(params_file, folder, seed=1, rtl=RTL, model=MODEL, inputs=INPUTS):
    try:
        params = behaviour.read_params(params_file)
    except behaviour.ModelError as error:
        raise LogicError(str(error)) from None
    plusargs = [f"+{name}={value!r}" for name, value in params.items()]
    if not Path(model).is_file():
        raise LogicError(f"no model at {model}")
    folder = Path(folder).resolve()
    shutil.rmtree(folder / "obj", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # BUILD
    # The bench's top is SystemVerilog timed by Verilator's --timing, with no C++ harness.
    _run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", str(BUILD_JOBS),
          "--top-module", "sucra_ctrl_bench", "-Mdir", "obj", "-o", "bench",
          str(Path(rtl).resolve()), str(Path(model).resolve()), str(LOGIC_BENCH)], folder, "build.log")

    # ONE RUN AN INPUT
    # Each input draws its own stimulus, from the next seed.
    counts = BenchCounts(0, 0)
    writes = [0, 0, 0]
    for index, vin in enumerate(inputs):
        text = _run([str(folder / "obj" / "bench"), f"+bench_seed={seed + index}", f"+bench_vin={vin!r}",
                     *plusargs], folder, f"run_{index}.log")
        counts.mismatches += _count(text, "mismatches")
        counts.unsettled += _count(text, "unsettled")
        _context(text, _CHECKED, "CK1 cycles")
        _context(text, _SETTLING, "VALID-high periods")
        found = _WRITES.search(text)
        if found is None:
            raise LogicError("the bench printed no count of its ripple-reduction writes")
        writes = [total + int(value) for total, value in zip(writes, found.groups())]

    # The rule of the mode is judged only if the stimulus reached every case of it.
    for count, what in zip(writes, ("ripple-reduction writes while EN was low",
                                    "ripple-reduction writes while EN was high", "cycles with RRL_RUN high")):
        if count == 0:
            raise LogicError(f"the bench made no {what}")
    return counts


# ICARUS UNDER D_COSIM
# d_cosim opens simulation="ivlng" as its C code does: the name and then the name with .so, each first
# through the loader's own search and then in ngspice's library folder, stopping at a file that exists
# but does not load. The shim found there opens libvvp, Icarus's simulator as a library, the same way,
# and libvvp loads the VPI module ivlng.vpi from the folder. A child process opens each of them and runs
# the program through libvvp by the name that d_cosim passes, so a failure stops the bench here rather
# than inside ngspice, where it aborts or sleeps.
_COSIMULATION = r"""
import ctypes, os, sys

folder, program = sys.argv[1], sys.argv[2]
mode = os.RTLD_GLOBAL | os.RTLD_NOW

def cosim_open(name, entries):
    for extension in ("", ".so"):
        if extension and name.endswith(extension):
            continue
        for path in (name + extension, os.path.join(folder, name + extension)):
            try:
                library = ctypes.CDLL(path, mode=mode)
            except OSError as error:
                if os.access(path, os.R_OK):
                    sys.exit(f"{path} does not load: {error}")
                continue
            missing = [entry for entry in entries if not hasattr(library, entry)]
            if missing:
                sys.exit(f"{path} lacks {', '.join(missing)}")
            return library
    sys.exit(f"no library {name} on the loader's path or in {folder}")

cosim_open("ivlng", ["Cosim_setup"])
vvp = cosim_open("libvvp", ["vvp_init", "vvp_no_signals", "vvp_run", "vpip_load_module", "vpip_add_module_path"])
try:
    ctypes.CDLL(os.path.join(folder, "ivlng.vpi"), mode=mode)
except OSError as error:
    sys.exit(f"the VPI module does not load: {error}")

vvp.vvp_init(None, 0, None)
vvp.vvp_no_signals()
status = vvp.vvp_run(program.encode())
if status != 0:
    sys.exit(f"libvvp stopped on {program} with status {status}")
print("libraries load")
"""


def check_cosimulation(folder, program):
    """Show that d_cosim can start Icarus on this program, run from this folder."""
    try:
        result = subprocess.run([sys.executable, "-c", _COSIMULATION, str(NGSPICE_LIBRARIES), program],
                                cwd=folder, capture_output=True, text=True, timeout=COSIMULATION_CHECK_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"loading Icarus's libraries did not finish in {COSIMULATION_CHECK_SECONDS} s") from None
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "libraries load" not in result.stdout:
        raise LogicError(f"d_cosim cannot start Icarus from {NGSPICE_LIBRARIES}: {said or f'status {result.returncode}'}")
