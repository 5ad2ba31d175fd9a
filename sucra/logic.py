import re
import shutil
import subprocess
from pathlib import Path

from sucra import model as behaviour

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sucra_ctrl.sv"
MODEL = ROOT / "model" / "sucra_model.sv"
RESET_BENCH = ROOT / "tb" / "sucra_ctrl_reset.sv"
LOGIC_BENCH = ROOT / "tb" / "sucra_ctrl_bench.sv"
BUILD_JOBS = 2

_CHECKED = re.compile(r"cycles checked against the reference: (\d+),")
_SETTLING = re.compile(r"VALID-high cycles checked against settling: (\d+),")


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
def logic_bench(params_file, folder, seed=1, rtl=RTL, model=MODEL):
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

    # RUN
    text = _run([str(folder / "obj" / "bench"), f"+bench_seed={seed}", *plusargs], folder, "run.log")
    failures = _count(text, "failures")
    _context(text, _CHECKED, "CK1 cycles")
    _context(text, _SETTLING, "VALID-high cycles")
    return failures
