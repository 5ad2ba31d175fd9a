import math
import sys

import numpy as np

from sucra.characterize import DEVICES, PARAMETERS
from sucra.operating_points import OPERATING_POINTS, SIZES

CORNERS = ("tt", "ss_cold", "ff_hot")

# PASSIVES
# res_high_po_0p35 resistance per um of length (contacts included) and cap_mim_m3_1 capacitance per um2,
# from a 35 um resistor and a 1000 um2 capacitor simulated at each corner.
RESISTANCE_PER_UM = {"tt": 1022.5, "ss_cold": 1094.6, "ff_hot": 943.7}
MIM_PER_UM2 = {"tt": 2.024e-15, "ss_cold": 2.274e-15, "ff_hot": 1.788e-15}

LOAD_CAPACITANCE = 50e-12
LOAD_RESISTANCE = 300e3
WIRE_LOADS = {"gin": 10e-15, "fold1": 10e-15, "fold2": 10e-15, "mirror": 20e-15, "x1": 35e-15, "x2": 10e-15,
              "out": 20e-15}

# TARGETS
GBW_TARGET = 1.0e6
DAMPING_TARGET = 1.0 / math.sqrt(2.0)
PAIR_RATIO_MIN = 4.0
LEAD_ZERO_RATIO = 0.47
FAR_RATIO = 15.0
DOUBLET_FLOOR = 30e3
GBW_PROBE = 10e3
SOLVER_FREQUENCIES = np.logspace(4, 8, 241)

# FEED-FORWARD
# gmf stays at its 10 uA budget, so the feed-forward device keeps the width it has in the operating-point run.
GMF_REFERENCE_WIDTH = SIZES["feedforward"][0]
GMF_WIDTH = 6.8

# OPERATING POINTS
# Each device's entry in the generated table holds the BSIM4 parameters listed in sucra.characterize.
FIELDS = len(PARAMETERS)

DRIVE = 1e3


class SizingError(ValueError):
    pass


def check_operating_points(table, corners=CORNERS):
    if not isinstance(table, dict):
        raise SizingError("operating-point table must be a dict of corners")
    for corner in corners:
        if corner not in table:
            raise SizingError(f"operating-point table has no corner {corner!r}")
        devices = table[corner]
        for name in DEVICES:
            if name not in devices:
                raise SizingError(f"corner {corner}: device {name!r} is missing")
            values = devices[name]
            if not isinstance(values, (tuple, list)) or len(values) != FIELDS:
                raise SizingError(f"corner {corner}: device {name!r} needs {FIELDS} numbers")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"corner {corner}: device {name!r} holds {value!r}, not a finite number")
            if values[1] <= 0.0:
                raise SizingError(f"corner {corner}: device {name!r} has no transconductance")


# SMALL-SIGNAL NETWORK

class SmallSignal:
    def __init__(self):
        self.nodes = {}
        self.entries = []

    def index(self, node):
        if node == "0":
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def add(self, kind, row, column, value):
        self.entries.append((kind, self.index(row), self.index(column), value))

    def conductance(self, a, b, g, kind="G"):
        self.add(kind, a, a, g)
        self.add(kind, b, b, g)
        self.add(kind, a, b, -g)
        self.add(kind, b, a, -g)

    def capacitor(self, a, b, c):
        self.conductance(a, b, c, kind="C")

    def transconductance(self, out_from, out_to, control_p, control_n, g):
        for row, sign in ((out_from, 1.0), (out_to, -1.0)):
            self.add("G", row, control_p, sign * g)
            self.add("G", row, control_n, -sign * g)

    def mos(self, d, g, s, b, p, scale=1.0):
        p = [value * scale for value in p]
        self.transconductance(d, s, g, s, p[1])
        self.transconductance(d, s, b, s, p[3])
        self.conductance(d, s, p[2])
        self.capacitor(d, b, p[4])
        self.capacitor(s, b, p[5])

        # Full charge matrix, because the long input devices feed a large share of their gate charge to the drain.
        terminals = (g, d, s, b)
        for i, row in enumerate(terminals):
            for j, column in enumerate(terminals):
                self.add("C", row, column, p[6 + 4 * i + j])

    def matrices(self):
        size = len(self.nodes)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for kind, row, column, value in self.entries:
            if row is not None and column is not None:
                (g if kind == "G" else c)[row, column] += value
        return g, c


def follower(op, network):
    """Unity-gain follower with the loop broken at FB, choppers straight."""
    ckt = SmallSignal()
    ckt.conductance("fb", "0", DRIVE)
    for node, value in WIRE_LOADS.items():
        ckt.capacitor(node, "0", value)

    # input switch and both pairs
    ckt.mos("gin", "0", "fb", "0", op["switch_n"])
    ckt.mos("gin", "0", "fb", "0", op["switch_p"])
    ckt.mos("fold2", "gin", "tailb", "0", op["input"])
    ckt.mos("fold1", "0", "tailb", "0", op["input_ref"])
    ckt.mos("tailb", "0", "0", "0", op["tail"])
    ckt.mos("fold1", "0", "taila", "0", op["input_other"])
    ckt.mos("fold2", "0", "taila", "0", op["input_other"])
    ckt.mos("taila", "0", "0", "0", op["tail"])

    # sources, demodulator, cascodes, mirror chopper, mirror
    for side in ("1", "2"):
        ckt.mos("pstack" + side + "a", "0", "0", "0", op["source_a"])
        ckt.mos("pstack" + side + "b", "0", "pstack" + side + "a", "0", op["source_b"])
        ckt.mos("fold" + side, "0", "pstack" + side + "b", "0", op["source_c"])
        ckt.mos("casc" + side, "0", "fold" + side, "0", op["demodulator"])
        ckt.mos("ncasc" + side, "0", "mdrain" + side, "0", op["mirror_chopper"])
    ckt.mos("x1", "0", "casc1", "0", op["pcascode_x1"])
    ckt.mos("mirror", "0", "casc2", "0", op["pcascode_mirror"])
    ckt.mos("x1", "0", "ncasc1", "0", op["ncascode_x1"])
    ckt.mos("mirror", "0", "ncasc2", "0", op["ncascode_mirror"])
    for side, prefix in (("1", "mirror_x1_"), ("2", "mirror_diode_")):
        chain = ["mdrain" + side, "nstack" + side + "a", "nstack" + side + "b", "nstack" + side + "c", "0"]
        for k, unit in enumerate("abcd"):
            ckt.mos(chain[k], "mirror", chain[k + 1], "0", op[prefix + unit])

    # A2 with R2 from X2 to its diode node
    ckt.mos("load2", "x1", "tail2", "0", op["a2_x1"])
    ckt.mos("x2", "0", "tail2", "0", op["a2_ref"])
    ckt.mos("tail2", "0", "0", "0", op["a2_tail"])
    ckt.mos("load2", "load2", "0", "0", op["a2_diode"])
    ckt.mos("x2", "load2", "0", "0", op["a2_load"])
    ckt.conductance("x2", "load2", 1.0 / network["r2"])

    # A3, feed-forward, Type II network, load
    ckt.mos("out", "x2", "driver", "0", op["a3_driver"])
    ckt.mos("driver", "0", "0", "0", op["a3_switch"])
    ckt.mos("out", "0", "0", "0", op["a3_sink"])
    ckt.mos("out", "x1", "0", "0", op["feedforward"], scale=network["gmf_scale"])
    ckt.conductance("x1", "network", 1.0 / network["rm1"])
    ckt.capacitor("network", "out", network["cm1"])
    ckt.capacitor("x1", "out", network["cm2"])
    ckt.capacitor("out", "0", LOAD_CAPACITANCE)
    ckt.conductance("out", "0", 1.0 / LOAD_RESISTANCE)
    return ckt


# ANALYSIS

def _drive(ckt):
    g, c = ckt.matrices()
    b = np.zeros(g.shape[0])
    b[ckt.nodes["fb"]] = DRIVE
    return g, c, b, ckt.nodes["out"]


def loop_gain(ckt, freqs):
    g, c, b, out = _drive(ckt)
    return np.array([-np.linalg.solve(g + 2j * np.pi * f * c, b)[out] for f in np.atleast_1d(freqs)])


def _roots(g, c):
    mu = np.linalg.eigvals(np.linalg.solve(g, c))
    mu = mu[np.abs(mu) > 1e-18]
    return -1.0 / mu / (2 * np.pi)


def poles_and_zeros(ckt):
    """Poles and zeros of the loop gain in Hz (negative real part is left half-plane)."""
    g, c, b, out = _drive(ckt)
    size = g.shape[0]
    bordered = np.zeros((size + 1, size + 1))
    bordered[:size, :size] = g
    bordered[:size, size] = -b
    bordered[size, out] = 1.0
    bordered_c = np.zeros((size + 1, size + 1))
    bordered_c[:size, :size] = c
    return _roots(g, c), _roots(bordered, bordered_c)


def crossover(freqs, gain):
    """Unity-gain frequency and phase margin of a loop gain sampled on rising frequencies."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != gain.shape or len(freqs) < 2:
        raise SizingError("frequencies and loop gain must be 1-D arrays of equal length")
    if not np.all(np.isfinite(freqs)) or not np.all(np.isfinite(gain)) or np.any(np.diff(freqs) <= 0):
        raise SizingError("frequencies must rise and every sample must be finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise SizingError("loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise SizingError("loop gain never falls to unity in the frequency range")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    ugf = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return ugf, 180.0 + phase_at


def low_frequency_gbw(ckt):
    """Gain-bandwidth of the loop seen by the gain-100 wake-up, far below the mirror doublet."""
    return abs(loop_gain(ckt, GBW_PROBE)[0]) * GBW_PROBE


def pair(poles, zeros, gbw):
    """Damping and magnitude of the non-dominant pair, after dropping pole-zero doublets."""
    band = [p for p in poles if 1.5 * gbw < abs(p) < 50 * gbw]
    alone = [p for p in band if not any(abs(p - z) < 0.05 * abs(p) for z in zeros)]
    complex_poles = sorted((p for p in alone if p.imag > 1e-3 * abs(p)), key=abs)
    if complex_poles:
        p = complex_poles[0]
        return -p.real / abs(p), abs(p)
    real_poles = sorted((abs(p) for p in alone if abs(p.imag) <= 1e-3 * abs(p)))
    if len(real_poles) < 2:
        raise SizingError("no non-dominant pair found between 1.5 and 50 GBW")
    first, second = real_poles[:2]
    return (first + second) / (2 * math.sqrt(first * second)), math.sqrt(first * second)


# SOLVER

def _residuals(op, x):
    rm1, cm1, cm2, r2 = np.exp(x)
    network = dict(rm1=rm1, cm1=cm1, cm2=cm2, r2=r2, gmf_scale=GMF_WIDTH / GMF_REFERENCE_WIDTH)
    ckt = follower(op, network)
    gbw = low_frequency_gbw(ckt)
    poles, zeros = poles_and_zeros(ckt)
    damping, _ = pair(poles, zeros, gbw)
    ugf, _ = crossover(SOLVER_FREQUENCIES, loop_gain(ckt, SOLVER_FREQUENCIES))
    lead_zero = 1.0 / (2 * math.pi * rm1 * cm1)
    return np.array([
        math.log(gbw / GBW_TARGET),
        damping - DAMPING_TARGET,
        math.log(ugf / gbw),
        math.log(lead_zero / (LEAD_ZERO_RATIO * gbw)),
    ])


def solve(op, iterations=40):
    """Rm1, Cm1, Cm2 and R2 by damped Newton steps on their logarithms.

    The targets are the gain-bandwidth seen by the gain-100 loop, the damping of the non-dominant pair,
    a follower crossover at that same gain-bandwidth and the Type II zero below it.
    """
    gm = op["input"][1]
    total = gm / (2 * math.pi * GBW_TARGET)
    x = np.log([1.0 / (2 * math.pi * LEAD_ZERO_RATIO * GBW_TARGET * 0.8 * total), 0.8 * total, 0.2 * total, 250e3])
    error = _residuals(op, x)
    for _ in range(iterations):
        if np.max(np.abs(error)) < 1e-4:
            break
        jacobian = np.zeros((4, 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-4
            jacobian[:, k] = (_residuals(op, x + step) - error) / 1e-4
        delta = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        delta = np.clip(delta, -0.5, 0.5)
        for _ in range(8):
            try:
                trial = _residuals(op, x + delta)
            except SizingError:
                trial = None
            if trial is not None and np.linalg.norm(trial) < np.linalg.norm(error):
                x, error = x + delta, trial
                break
            delta = delta / 2
        else:
            break
    if np.max(np.abs(error)) > 0.02:
        raise SizingError(f"sizing did not converge, residuals {np.round(error, 4).tolist()}")
    rm1, cm1, cm2, r2 = np.exp(x)
    return dict(rm1=rm1, cm1=cm1, cm2=cm2, r2=r2)


# LAYOUT VALUES

def realize(values, corner="tt"):
    """Drawn sizes in um: square MIM sides and res_high_po_0p35 lengths, to 0.1 um."""
    side = lambda c: round(math.sqrt(c / MIM_PER_UM2[corner]), 1)
    length = lambda r: round(r / RESISTANCE_PER_UM[corner], 1)
    return dict(cm1_side=side(values["cm1"]), cm2_side=side(values["cm2"]), rm1_length=length(values["rm1"]),
                r2_length=length(values["r2"]), gmf_width=GMF_WIDTH)


def network_at(geometry, corner):
    return dict(cm1=geometry["cm1_side"] ** 2 * MIM_PER_UM2[corner],
                cm2=geometry["cm2_side"] ** 2 * MIM_PER_UM2[corner],
                rm1=geometry["rm1_length"] * RESISTANCE_PER_UM[corner],
                r2=geometry["r2_length"] * RESISTANCE_PER_UM[corner],
                gmf_scale=geometry["gmf_width"] / GMF_REFERENCE_WIDTH)


def predict(op, network):
    ckt = follower(op, network)
    freqs = np.logspace(2, 9, 1401)
    ugf, pm = crossover(freqs, loop_gain(ckt, freqs))
    gbw = low_frequency_gbw(ckt)
    poles, zeros = poles_and_zeros(ckt)
    damping, magnitude = pair(poles, zeros, gbw)
    return dict(ugf=ugf, pm=pm, gbw=gbw, damping=damping, pair=magnitude, poles=poles, zeros=zeros)


def singularity_check(poles, zeros, gbw, pair_magnitude, lead_zero):
    """Poles and zeros under 15 GBW that are neither the pair, the Type II zero nor a doublet above 30 kHz."""
    findings = []
    dominant = min(abs(p) for p in poles)
    for kind, own, other in (("pole", poles, zeros), ("zero", zeros, poles)):
        for s in own:
            size = abs(s)
            if size >= FAR_RATIO * gbw or size == dominant or abs(size - pair_magnitude) < 0.01 * size:
                continue
            if kind == "zero" and abs(size - lead_zero) < 0.05 * lead_zero:
                continue
            partner = min(other, key=lambda o: abs(o - s))
            if abs(partner) < 3.0 * size and size < 3.0 * abs(partner) and size > DOUBLET_FLOOR:
                continue
            side = "right" if s.real > 0 else "left"
            findings.append(f"{kind} at {size / 1e3:.0f} kHz ({side} half-plane), {size / gbw:.1f} GBW")
    return findings


def main():
    check_operating_points(OPERATING_POINTS)
    values = solve(OPERATING_POINTS["tt"])
    geometry = realize(values)
    print("Type II network and X2 conductance, solved at tt")
    print(f"  Rm1 {values['rm1'] / 1e3:8.1f} kOhm   res_high_po_0p35 L = {geometry['rm1_length']} um")
    print(f"  Cm1 {values['cm1'] * 1e12:8.3f} pF     cap_mim_m3_1 W = L = {geometry['cm1_side']} um")
    print(f"  Cm2 {values['cm2'] * 1e12:8.3f} pF     cap_mim_m3_1 W = L = {geometry['cm2_side']} um")
    print(f"  R2  {values['r2'] / 1e3:8.1f} kOhm   res_high_po_0p35 L = {geometry['r2_length']} um")
    op = OPERATING_POINTS["tt"]
    g_x2 = 1.0 / values["r2"] + op["a2_load"][2] + op["a2_ref"][2]
    gmf = op["feedforward"][1] * GMF_WIDTH / GMF_REFERENCE_WIDTH
    print(f"  conductance at X2 {g_x2 * 1e6:.2f} uS, gmf {gmf * 1e6:.1f} uS (feed-forward W = {GMF_WIDTH} um)")
    print()
    print("Predicted follower loop, choppers straight")
    print("corner    GBW kHz  UGF kHz  PM deg  pair zeta  pair/GBW")
    for corner in CORNERS:
        result = predict(OPERATING_POINTS[corner], network_at(geometry, corner))
        print(f"{corner:8s} {result['gbw'] / 1e3:8.0f} {result['ugf'] / 1e3:8.0f} {result['pm']:7.1f}"
              f" {result['damping']:10.3f} {result['pair'] / result['gbw']:9.2f}")
        if result["pair"] < PAIR_RATIO_MIN * result["gbw"]:
            print(f"    pair under {PAIR_RATIO_MIN:.0f} GBW")
        network = network_at(geometry, corner)
        lead_zero = 1.0 / (2 * math.pi * network["rm1"] * network["cm1"])
        for finding in singularity_check(result["poles"], result["zeros"], result["gbw"], result["pair"], lead_zero):
            print(f"    {finding}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
