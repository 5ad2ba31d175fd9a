import contextlib
import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from sucra import logic, measure, model as behaviour, parameters, rrl_sizing, trim
from sucra.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
TRIM_VDD = 1.8
TRIM_TEMP = 27
PERIOD = 50e-6

# Longest non-overlap of CK1 and CK2 that the pin table allows.
LONG_GAP = "1u"

# Slow supply ramp, a whole number of chop periods.
SUPPLY_RAMP = 1e-3

# The wakeup bench reads the power-down current over the last fifth of a power-down at least this long.
POWER_DOWN = 50e-6

# Longest delay from a CK1 edge to EN at the macro's pin.
EDGE_DELAY = 1e-6

# sucra_ctrl, and the deck that runs it under Icarus between the buffered CK1 and the buffers of EN,
# RRL_EN and RRL_RUN. The tester's copy drives those three in its place, with the ripple-reduction loop off.
LOGIC = ROOT / "rtl" / "sucra_ctrl.sv"
LOGIC_DECK = ROOT / "benches" / "sucra_ctrl.spice"
LOGIC_PROGRAM = "sucra_ctrl.vvp"
TESTER_EN = ("Ven en_src 0 {vdd}", "Vrrl_en rrl_en_src 0 0", "Vrrl_run rrl_run_src 0 0")

LEAVES = ("sucra_core", "sucra_amp23", "sucra_bias", "sucra_clk", "sucra_divider", "sucra_rrl")


class Bench:
    def __init__(self, name, deck, session=None):
        self.name = name
        self.deck = deck if isinstance(deck, Path) else ROOT / "benches" / f"{deck}.sp"
        if not self.deck.exists():
            raise SimulationError(f"no deck {self.deck}")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / name)).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(_environment("SIGNOFF_VDD"))
        self.text = self.deck.read_text()
        self.defaults = _deck_params(self.text)
        self.session = session or Session(self.folder / "ngspice.log")
        body = self.text.splitlines()[1:]
        self.path = self._compose(self.name, body)

        # Icarus runs once per process and d_cosim starts it at every analysis, so the tester's trim
        # plays on a copy of the deck with EN tied high in place of the logic.
        tester_body = _without_logic(body)
        self.tester_path = None
        if tester_body != body:
            self.tester_path = self._compose(f"{self.name}.tester", tester_body)
        self.session.load(self.path)
        self.figures = {}

    # DECK
    def _compose(self, name, body):
        netlist = _environment("SIGNOFF_NETLIST")
        lines = [self.text.splitlines()[0],
                 f".include {Path(_environment('SIGNOFF_HEADER')).resolve()}",
                 f".include {Path(netlist).resolve()}"]
        lines += [f".include {path}" for path in _schematic_leaves(netlist)]
        lines += _inline(body)
        path = self.folder / f"{name}.run.sp"
        path.write_text("\n".join(line for line in lines if line.strip().lower() != ".end") + "\n.end\n")
        return path

    def set(self, **params):
        for name, value in params.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")

    # Every analysis runs in the bench's folder, where d_cosim finds the compiled logic by a relative name.
    def run(self, analysis="run"):
        with contextlib.chdir(self.folder):
            self.session.command(analysis)

    # TRIM
    def trim(self, sweep=False):
        overrides = {"vdd": TRIM_VDD, "tester": 1}
        for name, value in (("chop", 0), ("hold_phase", 1), ("en0", TRIM_VDD)):
            if name in self.defaults:
                overrides[name] = value

        def read_current(code):
            bits = trim.code_bits(code)
            self.set(**overrides, **{f"trim{i}": bit for i, bit in enumerate(bits)})

            # The reset above restores the corner's temperature.
            self.session.command(f"option temp={TRIM_TEMP}")
            self.run("op")
            return -float(self.session.vector("i(vtester)")[0])

        # A new circuit in the same session draws the same mismatch sample.
        if self.tester_path:
            self.session.load(self.tester_path)
        result = trim.play_tester(read_current)

        # Every code's current for the datasheet.
        if sweep:
            codes = np.arange(16)
            currents = np.array([read_current(code) for code in codes])
            np.savez(self.folder / "trim.npz", codes=codes, currents=currents, code=result.code)

        if self.tester_path:
            self.session.load(self.path)

        restore = {name: self.defaults.get(name, 0) for name in overrides}
        restore["vdd"] = self.vdd
        restore.update({f"trim{i}": bit for i, bit in enumerate(trim.code_bits(result.code))})
        self.set(**restore)
        self.figures.update(code=result.code, i_mid_ua=result.i_mid * 1e6,
                            i_trim_ua=result.i_trim * 1e6, error_pct=result.error_pct)
        return result

    # READ-BACK
    def time(self):
        return self.session.vector("time")

    def voltage(self, node):
        return self.session.vector(f"v({node})")

    def current(self, source):
        return self.session.vector(f"i({source})")

    def report(self):
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run the bench through signoff")
    return value


# A configuration that lists one leaf alone names the folder of the other leaves' netlists.
def _schematic_leaves(netlist):
    folder = os.environ.get("SUCRA_SCHEMATIC_LEAVES")
    if not folder:
        return []
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    paths = []
    for leaf in LEAVES:
        if leaf not in defined:
            path = ROOT / folder / f"{leaf}.spice"
            if not path.exists():
                raise SimulationError(f"no netlist {path} for the leaf {leaf}; run make netlist")
            paths.append(path)
    return paths


def _without_logic(lines, sources=TESTER_EN):
    """The lines with the include of sucra_ctrl replaced by the given sources, the tester's by default."""
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and _project_path(match.group(1)) == LOGIC_DECK:
            out += sources
        else:
            out.append(line)
    return out


def _project_path(name):
    path = Path(name)
    return (path if path.is_absolute() else ROOT / path).resolve()


def _deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                params[name.lower()] = value
    return params


def _inline(lines):
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        target = Path(os.path.expandvars(match.group(1)))
        if "$" in str(target):
            raise SimulationError(f"unset variable in '{line.strip()}'")
        if not target.is_absolute():
            target = ROOT / target
        if not target.exists():
            raise SimulationError(f"missing include {target}")
        if ROOT in target.parents:
            out += _inline(target.read_text().splitlines())
        else:
            out.append(f".include {target}")
    return out


# RECIPES
def offset(bench, gap=None):
    bench.trim()
    if gap:
        bench.set(gap=gap)
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")
    bench.figures["vos_uv"] = measure.input_offset(t, s, 300e-6, 400e-6, gain=100) * 1e6
    bench.figures["ripple_mv"] = measure.ripple(t, s, 300e-6, 400e-6, period=PERIOD) * 1e3
    np.savez(bench.folder / "offset.npz", t=t, s=s)


# RIPPLE-REDUCTION LOOP
# The per-period factor is fitted over the periods whose ripple stays above this, clear of the edge spikes.
RRL_FLOOR = 10e-3
RRL_PERIODS = 10


def offset_rrl(bench):
    prepare_logic(bench)
    bench.trim()
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")

    # Both EN edges at their CK1 edges, the second where the deck puts it.
    edges = _enable_edges(bench, t, 2)
    second = measure_param(bench, "t_second")
    if abs(edges[1] - second) > EDGE_DELAY:
        raise SimulationError(f"EN rises again at {edges[1] * 1e6:.4g} us, not at {second * 1e6:.4g} us")

    window = (edges[1] + 300e-6, edges[1] + 400e-6)
    bench.figures["vos_uv"] = measure.input_offset(t, s, *window, gain=100) * 1e6
    bench.figures["ripple_mv"] = measure.ripple(t, s, *window, period=PERIOD) * 1e3
    np.savez(bench.folder / "offset_rrl.npz", t=t, s=s, t_enable=edges, corrp=bench.voltage("xsucra.xamp.corrp"),
             corrn=bench.voltage("xsucra.xamp.corrn"))


def rrl_factor(bench):
    bench.trim()
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")
    difference = bench.voltage("xsucra.xamp.corrp") - bench.voltage("xsucra.xamp.corrn")
    start = measure_param(bench, "t_run")
    offset = 2.0 * measure_param(bench, "i_offset")
    steps = measure.ripple_per_period(t, s, start, RRL_PERIODS, period=PERIOD)
    bench.figures["ripple_start_mv"] = steps[0] * 1e3
    bench.figures["a_rrl"] = measure.decay_factor(steps, RRL_FLOOR)

    # DESIGN EQUATION
    # The triangle before RRL_RUN gives Cm, the converged gate difference Gc, against the known offset.
    before = measure.ripple(t, s, start - PERIOD, start, period=PERIOD)
    held = measure.window_mean(t, difference, t[-1] - PERIOD, t[-1])
    compensation = rrl_sizing.compensation(offset, before, PERIOD)
    transconductance = rrl_sizing.transconductance(offset, held)
    bench.figures["cm_pf"] = compensation * 1e12
    bench.figures["gc_us"] = transconductance * 1e6
    bench.figures["a_design"] = rrl_sizing.factor(transconductance, compensation, 1.0 / PERIOD)
    np.savez(bench.folder / "rrl_factor.npz", t=t, s=s, steps=steps, difference=difference)


# HELD STATE
# The correction is read where the integrators have restored their inputs after the second EN.
HELD_READ = 60e-6


def held_state(bench):
    bench.trim()
    bench.run()
    t = bench.time()
    difference = bench.voltage("xsucra.xamp.corrp") - bench.voltage("xsucra.xamp.corrn")
    down = measure_param(bench, "t_down")
    up = measure_param(bench, "t_up")
    held = (down - PERIOD, down)
    restored = (up + HELD_READ - 10e-6, up + HELD_READ)
    before = measure.window_mean(t, difference, *held)
    after = measure.window_mean(t, difference, *restored)

    # The loop balances the 2 i_offset of chopped offset, so that over the gate difference is Gc.
    transconductance = rrl_sizing.transconductance(2.0 * measure_param(bench, "i_offset"), before)
    bench.figures["gc_us"] = transconductance * 1e6
    bench.figures["vdiff_before_mv"] = before * 1e3
    bench.figures["vdiff_after_mv"] = after * 1e3
    bench.figures["drift_na"] = abs(after - before) * transconductance * 1e9
    for side in ("corrp", "corrn"):
        level = bench.voltage(f"xsucra.xamp.{side}")
        change = measure.window_mean(t, level, *restored) - measure.window_mean(t, level, *held)
        bench.figures[f"{side}_change_mv"] = change * 1e3
    np.savez(bench.folder / "held_state.npz", t=t, difference=difference, **bench.figures,
             corrp=bench.voltage("xsucra.xamp.corrp"), corrn=bench.voltage("xsucra.xamp.corrn"),
             xp=bench.voltage("xsucra.xamp.xrrl.xp"), xn=bench.voltage("xsucra.xamp.xrrl.xn"))


# Wake-ups of the wakeup_rrl deck in order, with the input of each as a multiple of vin.
RRL_WAKES = (("reset_positive", 1), ("held_negative", -1), ("reset_negative", -1), ("held_positive", 1))
GAIN_BAND = 0.05


def wakeup_rrl(bench):
    prepare_logic(bench)
    bench.trim()
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")
    vin = measure_param(bench, "vin")
    edges = _enable_edges(bench, t, len(RRL_WAKES))
    valid = measure.rising_edges(t, bench.voltage("valid"), 0.5 * bench.vdd)

    # EACH WAKE-UP
    # A final value off the gain means the macro did not follow the input, whatever its settling.
    times, margins = [], []
    for (name, sign), edge in zip(RRL_WAKES, edges):
        final = measure.window_mean(t, s, edge + 300e-6, edge + 400e-6)
        if abs(final - NOMINAL_GAIN * sign * vin) > GAIN_BAND * NOMINAL_GAIN * abs(vin):
            raise SimulationError(f"the {name} wake-up settles at {final * 1e3:.4g} mV for an input of "
                                  f"{sign * vin * 1e3:g} mV")
        t_wake = measure.wake_time(t, s, edge, period=PERIOD)
        after = valid[valid > edge]
        if after.size == 0:
            raise SimulationError(f"VALID never rises after the {name} wake-up")
        bench.figures[f"t_wake_{name}_us"] = t_wake * 1e6
        times.append(t_wake)
        margins.append(after[0] - edge - t_wake)

    # RECOVERY FROM AN OVERLOAD
    back = measure_param(bench, "step4_at")
    t_recover = measure.wake_time(t, s, back, period=PERIOD)
    bench.figures["t_recover_us"] = t_recover * 1e6
    times.append(t_recover)

    bench.figures["t_wake_us"] = measure.worst(times, "max") * 1e6
    bench.figures["t_valid_margin_us"] = measure.worst(margins, "min") * 1e6
    tg, average = measure.period_average(t, s, period=PERIOD)
    np.savez(bench.folder / "wakeup_rrl.npz", t=t, s=s, tg=tg, average=average, t_enable=edges,
             corrp=bench.voltage("xsucra.xamp.corrp"), corrn=bench.voltage("xsucra.xamp.corrn"))


def _enable_edges(bench, t, count):
    """EN's rising edges at the macro's pin, each within EDGE_DELAY of a CK1 edge."""
    edges = measure.rising_edges(t, bench.voltage("en"), 0.5 * bench.vdd)
    if len(edges) != count:
        raise SimulationError(f"EN rises {len(edges)} times, not {count}")
    for edge in edges:
        if edge - math.floor(edge / PERIOD) * PERIOD > EDGE_DELAY:
            raise SimulationError(f"EN rises at {edge * 1e6:.4g} us, not at a CK1 edge")
    return edges


def offset_long_gap(bench):
    offset(bench, gap=LONG_GAP)


def wakeup(bench, vin=None):
    prepare_logic(bench)
    bench.trim()

    # `signoff sim ... --at vin=...` sweeps the input, as the datasheet's wake-up curve does.
    if vin is None and os.environ.get("SIGNOFF_VIN"):
        vin = _number(os.environ["SIGNOFF_VIN"])
    if vin is None:
        vin = measure_param(bench, "vin")
    else:
        bench.set(vin=f"{vin:g}")
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")

    # EN AND VALID EDGES
    # Both are timed at half the supply, EN at the macro's pin.
    level = 0.5 * bench.vdd
    t_enable = measure.rising_edge(t, bench.voltage("en"), level)
    t_valid = measure.rising_edge(t, bench.voltage("valid"), level)

    # CK1 rises at whole periods from zero, and the power-down lasts until the CK1 edge that raises EN.
    t_power_down = math.floor(t_enable / PERIOD) * PERIOD
    if t_enable - t_power_down > EDGE_DELAY:
        raise SimulationError(f"EN rises at {t_enable * 1e6:.4g} us, not at a CK1 edge")
    if t_power_down < POWER_DOWN:
        raise SimulationError(
            f"EN rises at {t_enable * 1e6:.4g} us, before {POWER_DOWN * 1e6:g} us of power-down")

    # FIGURES
    final = measure.window_mean(t, s, t_enable + 300e-6, t_enable + 400e-6)
    supply_current = -bench.current("vsupply")
    reference_current = -bench.current("vref_src")
    late_off = (0.8 * t_power_down, t_power_down)
    t_wake = measure.wake_time(t, s, t_enable, period=PERIOD)
    bench.figures["t_wake_us"] = t_wake * 1e6
    bench.figures["gain"] = measure.gain(final, vin)
    bench.figures["p_uw"] = measure.mean_power(t, bench.voltage("vdd_pin"), supply_current,
                                               t_enable + 300e-6, t_enable + 400e-6) * 1e6
    bench.figures["ipd_na"] = (abs(measure.mean_current(t, supply_current, *late_off))
                               + abs(measure.mean_current(t, reference_current, *late_off))) * 1e9
    bench.figures["t_valid_margin_us"] = (t_valid - t_enable - t_wake) * 1e6

    tg, average = measure.period_average(t, s, period=PERIOD)
    record = dict(t=t, s=s, tg=tg, average=average, t_enable=t_enable, t_valid=t_valid, vin=vin, final=final,
                  ready=bench.voltage("xsucra.xamp.ready"))
    np.savez(bench.folder / "wakeup.npz", **record)
    return record


# GAIN SLOPE
# Residual offset moves both finals alike, so the slope between them is the gain alone.
def gain_slope(bench):
    bench.trim()
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")
    vin = measure_param(bench, "vin")
    step_at = measure_param(bench, "step1_at")
    step = measure_param(bench, "step1")
    positive = measure.window_mean(t, s, step_at - 100e-6, step_at)
    negative = measure.window_mean(t, s, step_at + 300e-6, step_at + 400e-6)
    bench.figures["gain_positive"] = measure.gain(positive, vin)
    bench.figures["gain_negative"] = measure.gain(negative, vin + step)
    bench.figures["gain_slope"] = (positive - negative) / -step
    np.savez(bench.folder / "gain_slope.npz", t=t, s=s)


# The other sign of the specification's 5 mV input.
def wakeup_negative(bench):
    wakeup(bench, vin=-5e-3)


def prepare_logic(bench):
    """Compile sucra_ctrl into the bench's folder and show that Icarus loads it by the name d_cosim passes."""
    program = compile_logic(bench.folder)

    # ngspice lowercases the whole model card, so d_cosim passes the name in lowercase.
    names = re.findall(r'sim_args\s*=\s*\[\s*"([^"]*)"', bench.path.read_text(), re.IGNORECASE)
    if len(names) != 1:
        raise SimulationError(f"{bench.path.name} names {len(names)} programs for d_cosim, not one")
    name = names[0].lower()
    if (bench.folder / name).resolve() != program.resolve():
        raise SimulationError(f"d_cosim would open '{name}' from {bench.folder}, not the compiled {program.name}")

    # LOAD CHECK
    # When Icarus cannot load its program, the Icarus shim of ngspice leaves its thread signalling and
    # waiting without the lock that d_cosim waits under. A signal can then be lost, and both threads
    # sleep for ever (3 of 144 runs). The program is therefore loaded here on its own, by the same name
    # from the same folder, before any run.
    loader = shutil.which("vvp")
    if loader is None:
        raise SimulationError("vvp not found, and the wakeup bench runs sucra_ctrl under Icarus")
    result = subprocess.run([loader, "-n", name], cwd=bench.folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"Icarus cannot load '{name}' in {bench.folder}: "
                              f"{(result.stdout + result.stderr).strip()}")

    # LIBRARY CHECK
    # d_cosim does not run vvp but opens Icarus as a library through ngspice's shim, so that chain
    # is opened and run here too.
    try:
        logic.check_cosimulation(bench.folder, name)
    except logic.LogicError as error:
        raise SimulationError(str(error)) from None
    return program


def compile_logic(folder):
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SimulationError("iverilog not found, and the wakeup bench runs sucra_ctrl under Icarus")
    if not LOGIC.exists():
        raise SimulationError(f"no RTL {LOGIC}")

    # A stale program must not outlive a failed compile.
    program = Path(folder) / LOGIC_PROGRAM
    program.unlink(missing_ok=True)
    result = subprocess.run([compiler, "-g2012", "-s", "sucra_ctrl", "-o", str(program), str(LOGIC)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise SimulationError(f"iverilog failed on {LOGIC.name}: {result.stderr.strip()}")
    return program


def follower(bench):
    bench.trim()
    margins, crossings = [], []
    for phase in (1, 2):
        bench.set(hold_phase=phase)
        bench.run()
        frequency = np.real(bench.session.vector("frequency"))
        loop = -bench.voltage("out") / bench.voltage("fb")
        margin, crossing = measure.phase_margin(frequency, loop)
        margins.append(margin)
        crossings.append(crossing)
        bench.figures[f"pm_phase{phase}_deg"] = margin
        np.savez(bench.folder / f"follower_phase{phase}.npz", frequency=frequency, loop=loop)
    worse = margins.index(measure.worst(margins, "min"))
    bench.figures["pm_deg"] = margins[worse]
    bench.figures["ugf_khz"] = crossings[worse] / 1e3


# Port C's pair conducts its tail current at a gate-source voltage above this at every corner,
# and sits under 0.3 V with the tail off.
PORT_C_VGS = 0.45


def noise(bench, rrl=False):
    bench.trim()
    if rrl:
        bench.set(rrl_en=1)
        bench.run("op")
        gate_source = float(np.real(bench.voltage("xsucra.xamp.corrp")[0] - bench.voltage("xsucra.xamp.xcore.ctail")[0]))
        bench.figures["vgs_port_c_mv"] = gate_source * 1e3
        if gate_source < PORT_C_VGS:
            raise SimulationError(f"port C's pair sits at {gate_source * 1e3:.4g} mV gate to source, "
                                  "so its tail does not run with the loop selected")
    densities = []
    for phase in (1, 2):
        bench.set(hold_phase=phase)
        bench.run()

        # The spectrum is the noise plot just before the integrated one.
        spectra = [name for name in bench.session.plots() if name.startswith("noise")]
        if len(spectra) < 2:
            raise SimulationError(f"noise analysis left no spectrum plot ({spectra})")
        bench.session.command(f"setplot {spectra[1]}")
        frequency = np.real(bench.session.vector("frequency"))
        density = np.real(bench.session.vector("inoise_spectrum"))
        value = measure.noise_at(frequency, density, 20e3) * 1e9
        densities.append(value)
        np.savez(bench.folder / f"noise_phase{phase}.npz", frequency=frequency, density=density)
        bench.figures[f"en_phase{phase}_nv"] = value
    bench.figures["en_nv"] = measure.worst(densities, "max")


def trim_bench(bench):
    bench.trim(sweep=True)


# START-UP
# EN rises 10 us into the EN case, whose run is long enough to give the settled current.
START_EN = 10e-6
START_LONG = 300e-6
START_SETTLED = (200e-6, 300e-6)
START_TOLERANCE = 0.05

# The bias is PTAT, so at -40 and 105 C it settles about 20% away from the trimmed reading at 27 C.
# A current further off than this means a bias that did not start or settled in a wrong state.
START_SPREAD = 0.30

# Supply ramps, and the record that follows VDD reaching its final value.
START_RAMPS = (("ramp", 20e-6), ("slow_ramp", SUPPLY_RAMP))
START_AFTER_RAMP = 60e-6


def bias_reference(bench, trimmed):
    """IBTEST in a long EN-high run, with the tester holding the pin at VDD/2, and its settled value."""
    bench.set(tester=1, en0=0, ramp=0, t_en=f"{START_EN:g}", t_stop=f"{START_EN + START_LONG:g}")
    bench.run()
    t = bench.time()
    current = -bench.current("vtester")
    start, stop = (START_EN + edge for edge in START_SETTLED)
    try:
        reference = measure.settled_level(t, current, start, stop, trimmed, spread=START_SPREAD)
    except measure.MeasureError as error:
        raise SimulationError(f"IBTEST {START_LONG * 1e6:g} us after EN against the trimmed "
                              f"{trimmed * 1e6:.4g} uA: {error}, so the bias did not start or settled "
                              "in a wrong state") from None
    return t, current, reference


def startup(bench):
    result = bench.trim()
    t, current, reference = bias_reference(bench, result.i_trim)
    times = {"en": measure.settle_time(t, current, START_EN, reference, tol=START_TOLERANCE)}
    records = {"t_en": t, "i_en": current}

    # Each ramp is timed from VDD reaching its final value.
    for name, ramp in START_RAMPS:
        bench.set(tester=1, en0=bench.vdd, ramp=f"{ramp:g}", t_stop=f"{ramp + START_AFTER_RAMP:g}")
        bench.run()
        t = bench.time()
        _check_ramp(t, bench.voltage("vdd_pin"), ramp, bench.vdd)
        current = -bench.current("vtester")
        times[name] = measure.settle_time(t, current, ramp, reference, tol=START_TOLERANCE)
        records.update({f"t_{name}": t, f"i_{name}": current, f"i_vref_{name}": -bench.current("vref_src")})

    bench.figures["i_settled_ua"] = reference * 1e6
    for name, value in times.items():
        bench.figures[f"t_start_{name}_us"] = value * 1e6
    bench.figures["t_start_us"] = measure.worst(list(times.values()), "max") * 1e6
    np.savez(bench.folder / "startup.npz", reference=reference, **records)


def _check_ramp(t, supply, t_final, vdd):
    if (abs(np.interp(t_final, t, supply) - vdd) > 1e-3 * vdd
            or np.interp(0.5 * t_final, t, supply) > 0.6 * vdd):
        raise SimulationError(f"the supply does not ramp to {vdd:g} V at {t_final:g} s")


def wakeup_ramp(bench):
    bench.trim()
    bench.set(ramp=f"{SUPPLY_RAMP:g}")
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")
    supply = bench.voltage("vdd_pin")

    # Wake-up counts from the end of the ramp, where the supply becomes final.
    t_final = SUPPLY_RAMP
    _check_ramp(t, supply, t_final, bench.vdd)
    bench.figures["t_wake_ramp_us"] = measure.wake_time(t, s, t_final, period=PERIOD) * 1e6

    # A stuck output settles at once, so the gain goes with the wake-up time.
    final = measure.window_mean(t, s, t_final + 300e-6, t_final + 400e-6)
    bench.figures["gain"] = measure.gain(final, float(measure_param(bench, "vin")))

    tg, average = measure.period_average(t, s, period=PERIOD)
    np.savez(bench.folder / "wakeup_ramp.npz", t=t, s=s, supply=supply, tg=tg, average=average,
             ready=bench.voltage("xsucra.xamp.ready"), x1=bench.voltage("xsucra.xamp.x1"),
             t_final=t_final)


# SUPPLY AND COMMON-MODE REJECTION
# Figures are input-referred: the disturbance over the output divided by the nominal gain.
NOMINAL_GAIN = 100.0
REJECTION_AT = (("1k", 1e3), ("20k", 20e3))

# Each case moves its sources by 1 V of AC, and in the ratiometric case VREF by half, as VDD/2 does.
# The common-mode case is referred to the common mode that reaches INP and INN.
DISTURBANCES = {
    "psrr_vdd": dict(ac_vdd=1, ac_bench=0, ac_vref=0, ac_common=0),
    "psrr_ratiometric": dict(ac_vdd=1, ac_bench=1, ac_vref=0.5, ac_common=0),
    "cmrr": dict(ac_vdd=0, ac_bench=0, ac_vref=0, ac_common=1),
}


def psrr(bench):
    bench.trim()
    record = {}
    for case, sources in DISTURBANCES.items():
        rejections = {label: [] for label, _ in REJECTION_AT}
        for phase in (1, 2):
            bench.set(hold_phase=phase, **sources)
            bench.run()
            frequency = np.real(bench.session.vector("frequency"))
            output = bench.voltage("out") - bench.voltage("vref")
            if case == "cmrr":
                disturbance = 0.5 * (bench.voltage("inp") + bench.voltage("inn"))
            else:
                disturbance = bench.voltage("vdd_pin")
            for label, at in REJECTION_AT:
                rejections[label].append(measure.rejection_db(frequency, output, disturbance, at, NOMINAL_GAIN))
            record[f"{case}_phase{phase}"] = output / disturbance
        record["frequency"] = frequency

        # The worse phase of the held choppers.
        for label, values in rejections.items():
            bench.figures[f"{case}_{label}_db"] = measure.worst(values, "min")
    np.savez(bench.folder / "psrr.npz", **record)


# SUPPLY TONE
# A 10 mV tone on VDD alone with the choppers running, read over 10 ms that start after the wake-up.
TONE_AMPLITUDE = 10e-3
TONE_WINDOW = (0.5e-3, 10.5e-3)
CHOP_FREQUENCY = 1.0 / PERIOD


def psrr_tone(bench, frequency):
    bench.trim()
    bench.set(tone=f"{frequency:g}", tone_amplitude=f"{TONE_AMPLITUDE:g}", t_stop=f"{TONE_WINDOW[1]:g}")
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")

    # The tone must reach the pin, or a missing tone would read as perfect rejection.
    supply, = measure.tone_amplitudes(t, bench.voltage("vdd_pin"), [frequency], *TONE_WINDOW, period=None)
    if abs(supply - TONE_AMPLITUDE) > 0.02 * TONE_AMPLITUDE:
        raise SimulationError(f"the supply carries {supply * 1e3:.4g} mV at {frequency:g} Hz, "
                              f"not {TONE_AMPLITUDE * 1e3:g} mV")

    # The beat is the tone mixed down by the chop clock, 100 Hz for a tone at 20.1 kHz.
    beat = abs(frequency - CHOP_FREQUENCY)
    at_tone, at_beat = measure.tone_amplitudes(t, s, [frequency, beat], *TONE_WINDOW, period=PERIOD)
    bench.figures["tone_hz"] = frequency
    bench.figures["beat_hz"] = beat
    bench.figures["out_tone_uv"] = at_tone * 1e6
    bench.figures["out_beat_uv"] = at_beat * 1e6
    bench.figures["rejection_tone_db"] = measure.rejection_ratio_db(TONE_AMPLITUDE, at_tone, NOMINAL_GAIN)
    bench.figures["rejection_beat_db"] = measure.rejection_ratio_db(TONE_AMPLITUDE, at_beat, NOMINAL_GAIN)
    tg, average = measure.period_average(t, s, period=PERIOD)
    np.savez(bench.folder / "psrr_tone.npz", t=t, s=s, tg=tg, average=average, **{
        name: value for name, value in bench.figures.items()})


# MODEL
# Output span of the static curve's fit, and the model's sine for THD.
CURVE_SPAN = 0.6
CURVE_INPUT = 6.5e-3
CURVE_STEP = 0.25e-3
SINE_FREQUENCY = 100.0
MODEL_PARAMS = "model.params"

# Windows of the step deck's clamps, which step at 100 and 250 us, and how far OUT may move within one.
STEP_WINDOWS = {"high": (90e-6, 100e-6), "low": (240e-6, 250e-6)}
CLAMP_SPREAD = 10e-3

# The loop takes OUT from VSS at READY with its integrator held, not wound, so the rise there is the
# output's slew. It is read over windows short against the fast pole.
TAKEOVER_SPAN = 5e-6
SLEW_WIDTH = 0.25e-6

# The offset bench's window for the triangle, whole chop periods.
TRIANGLE_WINDOW = (300e-6, 400e-6)

# The period averages of transistors and model are compared over the first 200 us after EN.
TRACE_SPAN = 200e-6

# The other sign of the wake-up, and sucra_ctrl's output delay under d_cosim after a CK1 edge.
NEGATIVE_INPUT = -5e-3
LOGIC_DELAY = 10e-9

# The RRL's factor comes from its own bench, whose deck drives EN and the loop's pins directly, and its
# wake-up from reset from a copy of the wakeup deck with the loop selected.
RRL_FACTOR = "rrl_factor"
WAKEUP_DECK = ROOT / "benches" / "wakeup.sp"


def model(bench):
    values = block_parameters(bench)
    _write_figures(bench, values)

    # TRANSISTOR WAKE-UPS
    # Icarus starts only once in an ngspice process, so the wake-ups after the first run on copies of
    # their decks with EN driven directly, at the CK1 edge where sucra_ctrl raised it.
    transistor = Bench("model_wakeup", "wakeup", session=bench.session)
    records = {"": wakeup(transistor)}
    if transistor.figures["code"] != bench.figures["code"]:
        raise SimulationError("the wake-up deck trimmed to another code than the block benches")
    edge = math.floor(records[""]["t_enable"] / PERIOD) * PERIOD + LOGIC_DELAY
    records["_negative"] = _driven_wakeup(bench, "model_wakeup_negative", WAKEUP_DECK, NEGATIVE_INPUT,
                                          _enable_source(edge) + RRL_OFF)
    run_edge = edge + behaviour.RUN_EDGE * PERIOD
    records["_rrl"] = _driven_wakeup(bench, "model_wakeup_rrl", WAKEUP_DECK, float(records[""]["vin"]),
                                     _enable_source(edge) + _rrl_sources(edge / 2.0, run_edge))
    stimuli = {"": {}, "_negative": {}, "_rrl": {"rrl_en": 1, "t_run": run_edge}}

    # MODEL WAKE-UPS AND SINE
    # The macro starts powered down, as in the transistor benches, and EN rises where it did there.
    model_values = _model_params(bench, values)
    binary = behaviour.build(bench.folder / "verilator")
    for case, record in records.items():
        t_enable = float(record["t_enable"])
        run = behaviour.run(binary, model_values, "wakeup", bench.folder / f"model_wakeup{case}",
                            vin=float(record["vin"]), t_off=0.0, t_on=t_enable,
                            t_stop=t_enable + 400e-6 + behaviour.STEP, **stimuli[case])
        t_transistor = measure.wake_time(record["t"], record["s"], t_enable, period=PERIOD)
        t_model = measure.wake_time(run["t"], run["out"], t_enable, period=PERIOD)
        bench.figures[f"t_wake{case}_transistor_us"] = t_transistor * 1e6
        bench.figures[f"t_wake{case}_model_us"] = t_model * 1e6
        bench.figures[f"wake_error{case}_pct"] = 100.0 * abs(t_model - t_transistor) / t_transistor
        bench.figures[f"rms_error{case}_mv"] = 1e3 * parameters.average_difference_rms(
            record["t"], record["s"], run["t"], run["out"], t_enable, t_enable + TRACE_SPAN, period=PERIOD)
        np.savez(bench.folder / f"model{case}.npz", t=record["t"], s=record["s"], t_model=run["t"],
                 s_model=run["out"], t_enable=t_enable, vin=record["vin"])
    sine = behaviour.run(binary, model_values, "sine", bench.folder)
    bench.figures["thd_dbc"] = measure.thd_dbc(sine["t"], sine["out"], SINE_FREQUENCY)


def _enable_source(edge):
    # en0 lets the tester's trim hold EN high, as in the decks without logic.
    return [".param en0=0", f"Ven en_src 0 pwl(0 {{en0}} {edge:.9g} {{en0}} {edge + 1e-9:.9g} {{vdd}})"]


RRL_OFF = ["Vrrl_en rrl_en_src 0 0", "Vrrl_run rrl_run_src 0 0"]


def _rrl_sources(reset_end, run_edge):
    # RRL_EN stays low for the first part of the power-down, which clears Ci, and RRL_RUN rises at the
    # CK1 edge where sucra_ctrl would raise it.
    return [f"Vrrl_en rrl_en_src 0 pwl(0 0 {reset_end:.9g} 0 {reset_end + 1e-9:.9g} {{vdd}})",
            f"Vrrl_run rrl_run_src 0 pwl(0 0 {run_edge:.9g} 0 {run_edge + 1e-9:.9g} {{vdd}})"]


def _driven_deck(deck, sources):
    """The text of a deck with its include of sucra_ctrl replaced by the given lines."""
    lines = Path(deck).read_text().splitlines()
    body = _without_logic(lines[1:], sources)
    if body == lines[1:]:
        raise SimulationError(f"{Path(deck).name} includes no {LOGIC_DECK.name} to replace")
    return "\n".join([lines[0], *body]) + "\n"


def _driven_wakeup(bench, name, deck, vin, sources):
    """A wake-up on a copy of a deck with sucra_ctrl replaced by the given sources."""
    copy = bench.folder / f"{name}.sp"
    copy.write_text(_driven_deck(deck, sources))

    driven = Bench(name, copy, session=bench.session)
    driven.trim()
    if driven.figures["code"] != bench.figures["code"]:
        raise SimulationError(f"the copy of {deck.name} trimmed to another code than the block benches")
    driven.set(vin=f"{vin:g}")
    driven.run()
    t = driven.time()
    s = driven.voltage("out") - driven.voltage("vref")
    t_enable = measure.rising_edge(t, driven.voltage("en"), 0.5 * driven.vdd)
    return {"t": t, "s": s, "t_enable": t_enable, "vin": vin}


# LOGIC
# The model around sucra_ctrl takes its parameters from the block benches at this corner. The rows on
# the reference and the reset test are judged at tt, the settling count at ss_cold, where the model
# wakes slowest.
LOGIC_SEED = 1


def logic_benches(bench):
    # The logic bench drives no RRL port of the model, so it runs no bench of the loop.
    _model_params(bench, block_parameters(bench, rrl=False))
    path = bench.folder / MODEL_PARAMS
    bench.figures["unknown_outputs"] = logic.reset_test(bench.folder / "reset")
    counts = logic.logic_bench(path, bench.folder / "logic", seed=LOGIC_SEED)
    bench.figures["mismatches"] = counts.mismatches
    bench.figures["unsettled"] = counts.unsettled
    bench.figures["failures"] = counts.failures


def block_parameters(bench, rrl=True):
    """Every parameter of the model, from block benches at this corner."""
    bench.trim()
    values = {}

    # LOOP AT GAIN 100
    poles = []
    for phase in (1, 2):
        bench.set(hold_phase=phase)
        bench.run()
        frequency = np.real(bench.session.vector("frequency"))
        response = bench.voltage("out") - bench.voltage("vref")
        np.savez(bench.folder / f"closed_loop_phase{phase}.npz", frequency=frequency, response=response)
        poles.append(parameters.closed_loop(frequency, response))
    for name in ("f3db", "peaking_db", "f_slow", "f_fast", "t_zero"):
        values[name] = float(np.mean([entry[name] for entry in poles]))
    if values["peaking_db"] > 0.0:
        raise SimulationError(f"the loop at gain 100 peaks by {values['peaking_db']:.3g} dB, "
                              "which the model's two real poles can't represent")

    # STATIC CURVE
    # Each half starts from the operating point at zero input and sweeps outward.
    bench.set(hold_phase=1)
    x, y = [], []
    for stop, step in ((CURVE_INPUT, CURVE_STEP), (-CURVE_INPUT, -CURVE_STEP)):
        bench.session.command(f"dc vsignal 0 {-stop:g} {-step:g}")
        x.append(-np.real(bench.session.vector("v-sweep")))
        y.append(np.real(bench.voltage("out") - bench.voltage("vref")))
    x[1], y[1] = x[1][1:], y[1][1:]
    values.update(parameters.static_curve(np.concatenate(x), np.concatenate(y), CURVE_SPAN))

    # START-UP, RECOVERY AND SLEW
    startup_bench = Bench("model_startup", "startup", session=bench.session)
    result = startup_bench.trim()
    t, current, reference = bias_reference(startup_bench, result.i_trim)
    s = startup_bench.voltage("out") - startup_bench.voltage("vref")
    values["tau_bias"] = parameters.bias_time_constant(t, current, START_EN, reference)
    t_ready = parameters.crossing(t, startup_bench.voltage("xsucra.xamp.ready"), startup_bench.vdd / 2, START_EN)
    values["t_ready"] = t_ready - START_EN
    tau_slow = 1.0 / (2.0 * np.pi * values["f_slow"])
    taken = parameters.recovery(t, s, t_ready, tau_slow, lead=values["t_zero"] / tau_slow)
    values["t_recover"] = taken["t_leave"] - t_ready
    values["y_recover"] = taken["y_recover"]
    values["slew_rise"] = parameters.slew(t, s, t_ready, t_ready + TAKEOVER_SPAN, "rise", width=SLEW_WIDTH)
    np.savez(bench.folder / "model_startup.npz", t=t, s=s, t_ready=t_ready, t_enable=START_EN)

    # CLAMPS AND RELEASE
    step = Bench("model_step", "step", session=bench.session)
    step.trim()
    step.run()
    t = step.time()
    out = step.voltage("out")
    vref = step.voltage("vref")
    s = out - vref
    t_release = measure_param(step, "t_release")
    values["vref"] = measure.window_mean(t, vref, t_release - 50e-6, t_release)
    values["clamp_high"] = parameters.plateau(t, s, *STEP_WINDOWS["high"], CLAMP_SPREAD)
    values["clamp_low"] = parameters.plateau(t, s, *STEP_WINDOWS["low"], CLAMP_SPREAD)
    values["tau_release"] = parameters.release(t, out, t_release + 2e-6, t_release + 30e-6)

    # RIPPLE AND RESIDUAL OFFSET
    chopped = Bench("model_offset", "offset", session=bench.session)
    chopped.trim()
    chopped.run()
    t = chopped.time()
    s = chopped.voltage("out") - chopped.voltage("vref")
    values["ripple"] = measure.ripple(t, s, *TRIANGLE_WINDOW, period=PERIOD)
    values["triangle"] = parameters.triangle(t, s, *TRIANGLE_WINDOW, period=PERIOD)
    values["offset"] = measure.window_mean(t, s, *TRIANGLE_WINDOW) / values["gain"]
    parts = [bench, startup_bench, step, chopped]

    # RIPPLE-REDUCTION LOOP
    if rrl:
        deck, recipe = RECIPES[RRL_FACTOR]
        converging = Bench(f"model_{RRL_FACTOR}", deck, session=bench.session)
        recipe(converging)
        values["a_rrl"] = converging.figures["a_rrl"]
        parts.append(converging)

    codes = {part.figures["code"] for part in parts}
    if len(codes) != 1:
        raise SimulationError(f"the block benches trimmed to different codes {sorted(codes)}")
    return values


def _model_params(bench, values):
    """The model's parameters, also written to the bench's folder for the datasheet and the logic bench."""
    chosen = {name: values[name] for name in behaviour.PARAMETERS + behaviour.OPTIONAL if name in values}
    behaviour.write_params(bench.folder / MODEL_PARAMS, chosen)
    return chosen


def _write_figures(bench, values):
    scales = {"f3db": ("f3db_khz", 1e-3), "f_slow": ("f_slow_khz", 1e-3), "f_fast": ("f_fast_khz", 1e-3),
              "t_zero": ("t_zero_us", 1e6), "tau_bias": ("tau_bias_us", 1e6), "t_ready": ("t_ready_us", 1e6),
              "t_recover": ("t_recover_us", 1e6), "tau_release": ("tau_release_us", 1e6),
              "slew_rise": ("slew_rise_v_us", 1e-6), "ripple": ("ripple_mv", 1e3),
              "triangle": ("triangle_mv", 1e3), "offset": ("offset_uv", 1e6)}
    for name, value in values.items():
        label, scale = scales.get(name, (name, 1.0))
        bench.figures[label] = value * scale


# DISTORTION
# A 100 Hz, 5 mV sine at the bridge, read over two whole signal periods after the wake-up.
THD_AMPLITUDE = 5e-3
THD_WINDOW = (0.5e-3, 20.5e-3)
THD_SAMPLE = 1e-6


def thd(bench):
    bench.trim()
    bench.set(amplitude=f"{THD_AMPLITUDE:g}", frequency=f"{SINE_FREQUENCY:g}", t_stop=f"{THD_WINDOW[1]:g}")
    bench.run()
    t = bench.time()
    s = bench.voltage("out") - bench.voltage("vref")

    # The sine must reach the pins, or a missing input would read as no distortion.
    difference = bench.voltage("inp") - bench.voltage("inn")
    applied, = measure.tone_amplitudes(t, difference, [SINE_FREQUENCY], *THD_WINDOW, period=None)
    if abs(applied - THD_AMPLITUDE) > 0.02 * THD_AMPLITUDE:
        raise SimulationError(f"the input carries {applied * 1e3:.4g} mV at {SINE_FREQUENCY:g} Hz, "
                              f"not {THD_AMPLITUDE * 1e3:g} mV")

    # PERIOD AVERAGES
    # Sampled uniformly over whole signal periods, as the FFT needs.
    tg, average = measure.period_average(t, s, period=PERIOD)
    count = round((THD_WINDOW[1] - THD_WINDOW[0]) / THD_SAMPLE)
    grid = THD_WINDOW[0] + THD_SAMPLE * np.arange(count)
    sampled = np.interp(grid, tg, average)

    # FIGURES
    harmonics = [k * SINE_FREQUENCY for k in (1, 2, 3)]
    fundamental, second, third = measure.tone_amplitudes(t, s, harmonics, *THD_WINDOW, period=PERIOD)
    bench.figures["thd_dbc"] = measure.thd_dbc(grid, sampled, SINE_FREQUENCY)
    bench.figures["h2_dbc"] = 20.0 * math.log10(second / fundamental)
    bench.figures["h3_dbc"] = 20.0 * math.log10(third / fundamental)
    bench.figures["gain"] = fundamental / applied
    np.savez(bench.folder / "thd.npz", t=grid, average=sampled, vdd=bench.vdd,
             temp=float(_environment("SIGNOFF_TEMP")), corner=_environment("SIGNOFF_CORNER"),
             process=_environment("SIGNOFF_PROCESS"), **bench.figures)


def measure_param(bench, name):
    value = bench.defaults.get(name)
    if value is None:
        raise SimulationError(f"deck {bench.deck.name} sets no {name}")
    return _number(value)


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise SimulationError(f"cannot read the number '{text}'") from None


RECIPES = {"offset": ("offset", offset), "offset_long_gap": ("offset", offset_long_gap),
           "offset_rrl": ("offset_rrl", offset_rrl), "rrl_factor": ("rrl_factor", rrl_factor),
           "wakeup_rrl": ("wakeup_rrl", wakeup_rrl), "held_state": ("held_state", held_state),
           "wakeup": ("wakeup", wakeup), "wakeup_negative": ("wakeup", wakeup_negative),
           "gain_slope": ("gain_slope", gain_slope), "follower": ("follower", follower),
           "noise": ("noise", noise),
           "noise_rrl": ("noise", functools.partial(noise, rrl=True)), "trim": ("trim", trim_bench), "startup": ("startup", startup),
           "wakeup_ramp": ("wakeup_ramp", wakeup_ramp), "psrr": ("psrr", psrr),
           "psrr_tone_1k": ("psrr_tone", functools.partial(psrr_tone, frequency=1e3)),
           "psrr_tone_20k1": ("psrr_tone", functools.partial(psrr_tone, frequency=20.1e3)),
           "model": ("closed_loop", model), "logic": ("closed_loop", logic_benches), "thd": ("thd", thd)}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECIPES:
        print(f"usage: python3 -m sucra.bench {{{','.join(RECIPES)}}}", file=sys.stderr)
        return 2
    try:
        deck, recipe = RECIPES[argv[1]]
        bench = Bench(argv[1], deck)
        recipe(bench)
    except (SimulationError, measure.MeasureError, behaviour.ModelError, logic.LogicError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    bench.report()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
