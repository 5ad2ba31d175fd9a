import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "sucra_rrl.spice"

# The kit's MIM capacitor is 2 fF/um2 of its drawn area grown by 0.15 um each way, with no edge term.
MIM_AREA = 2e-15
MIM_GROWTH = 0.15


class SizingError(ValueError):
    pass


def mim(netlist_text, name):
    """Capacitance of a MIM capacitor of the leaf from its W and L."""
    match = re.search(rf"(?m)^{re.escape(name)}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_[12]\s+W=([0-9.]+)\s+L=([0-9.]+)",
                      netlist_text)
    if not match:
        raise SizingError(f"no MIM capacitor {name} in the leaf's netlist")
    width, length = float(match.group(1)), float(match.group(2))
    return MIM_AREA * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def compensation(offset, ripple, period):
    """Cm that turns a chopped offset current into a triangle of this peak to peak."""
    if not ripple > 0.0:
        raise SizingError(f"no triangle ({ripple:g} V) to read Cm from")
    return offset * period / 2.0 / ripple


def transconductance(offset, difference):
    """Gc of port C, from the gate difference that balances a known offset current."""
    if not abs(difference) > 0.0:
        raise SizingError("port C's gates hold no difference, so Gc can't be read")
    return offset / abs(difference)


def factor(gc, cm, fchop, netlist=NETLIST):
    """The loop's per-period factor a = Gc Cs / (Ci Cm fchop), with Cs and Ci from the leaf."""
    path = Path(netlist)
    if not path.exists():
        raise SizingError(f"no netlist {path}; run make netlist")
    text = path.read_text()
    return gc * mim(text, "XCSOUT") / (integrator(text) * cm * fchop)


def integrator(netlist_text):
    """Ci of one side, the metal3 and metal4 MIM layers on one footprint."""
    return mim(netlist_text, "XCIP") + mim(netlist_text, "XCIP2")
