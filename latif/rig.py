# -----------------------------------------------------------------------------
# latif/rig.py
# Transistor rigs for the command benches
# -----------------------------------------------------------------------------
"""One ngspice session on latif_core or latif_array, one conversion a call.

The rigs take the corner, the models and the cells from the environment that
signoff sets for a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner's values). A variable that is missing stops the bench.
"""

import dataclasses
import os
import pathlib

from latif.measure import crossing
from latif.ngspice import Session

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = {0: 1e-6, 1: 100e-9}

# Strobe before the CLK rise that resets the comparators. ckreg rises within
# a nanosecond of CLK and ckc follows it.
STROBE_LEAD = 2e-9

# Largest time step, as a share of the period
STEPS = 200

MAIN = [f"th{j}" for j in range(16)]
INTERP = [f"tc{j}" for j in range(15)]


# --- Corner ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vrefp: float
    vrefn: float
    fast: int
    seed: str
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / 32

    @property
    def period(self):
        return PERIOD[self.fast]

    def threshold(self, k):
        """T(k) = VREFN + k LSB."""
        return self.vrefn + k * self.lsb


def corner_from_environment():
    def need(name):
        value = os.environ.get(f"SIGNOFF_{name}")
        if value is None or value == "" and name != "SEED":
            raise SystemExit(f"SIGNOFF_{name} is not set; run this bench through signoff")
        return value

    fast = float(need("FAST"))
    if fast not in (0.0, 1.0):
        raise SystemExit(f"SIGNOFF_FAST is {fast}, not 0 or 1")
    return Corner(
        name=need("CORNER"),
        vdd=float(need("VDD")),
        vrefp=float(need("VREFP")),
        vrefn=float(need("VREFN")),
        fast=int(fast),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        folder=pathlib.Path(need("DIR")),
        header=pathlib.Path(need("HEADER")),
        netlist=pathlib.Path(need("NETLIST")),
    )


def _setup():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return ["set num_threads=1"] + [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]


def _stdcells():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def comparator_node(corner, j, node):
    """Path of a node of main comparator j inside latif_array.

    An extracted latif_slice is flat, so its comparators' nodes carry the
    instance name joined by an underscore (xa_gp) instead of a level of
    hierarchy (xa.gp).
    """
    side = "xa" if j % 2 == 0 else "xb"
    flat = f"{side}_{node}" in _slice_nets(corner.netlist)
    return f"xs{j // 2}.{side}_{node}" if flat else f"xs{j // 2}.{side}.{node}"


def _slice_nets(netlist):
    text = pathlib.Path(netlist).read_text().lower()
    start = text.find(".subckt latif_slice ")
    if start < 0:
        raise ValueError(f"{netlist} holds no latif_slice")
    return set(text[start:text.index(".ends", start)].split())


# --- Rigs --------------------------------------------------------------------

class _Rig:
    """Conversion n samples at n*per + per/2 and is read just before (n+1)*per."""

    warmup = 2
    steps = {0: STEPS, 1: STEPS}

    def __init__(self, corner, lines, sources, log, conversions):
        self.corner = corner
        self.sources = list(sources)
        self.count = 0
        self.session = Session(lines, log, setup=_setup())
        try:
            # The step bounds the time step, so it sets the points a conversion.
            stop = (self.warmup + conversions + 1) * corner.period
            self.session.transient(corner.period / self.steps[corner.fast], stop)
            for _ in range(self.warmup):
                self._step()
        except BaseException:
            self.session.close()
            raise

    def _step(self):
        self.count += 1
        self.session.advance(self.count * self.corner.period - STROBE_LEAD)

    def sample_time(self, n=None):
        n = self.count - 1 if n is None else n
        return n * self.corner.period + self.corner.period / 2

    def strobe_time(self, n=None):
        n = self.count - 1 if n is None else n
        return (n + 1) * self.corner.period - STROBE_LEAD

    def convert(self, inputs):
        """Set the sources (name -> volts), run one conversion, read th and tc."""
        for name, volts in inputs.items():
            if name not in self.sources:
                raise KeyError(f"no source {name} in this rig")
            self.session.alter(name, volts)
        self._step()
        return self.session.values(MAIN + INTERP, self.strobe_time())

    def trace(self, node, start, stop):
        """Times and values of a saved vector between start and stop."""
        times, data = self.session.vector("time"), self.session.vector(node)
        inside = (times >= start) & (times <= stop)
        if not inside.any() or times[-1] < stop * (1 - 1e-9):
            raise ValueError(f"{node} has no record from {start!r} to {stop!r} s")
        return times[inside], data[inside]

    def falling_edge(self, node, start, stop):
        """Time at which node falls through half the supply between start and stop."""
        return crossing(*self.trace(node, start, stop), self.corner.vdd / 2, rising=False)

    def at_isolation(self, nodes):
        """Values of saved nodes when con falls in the last conversion."""
        start = self.sample_time()
        fall = self.falling_edge(self.con, start, start + self.corner.period / 4)
        return self.session.values(nodes, fall)

    def before_compare(self, nodes):
        """Values of saved nodes halfway from the fall of con to the rise of ckc.

        The isolation switches have opened and injected by then, and the
        tails have not yet moved, so each gate holds what its comparator
        will compare.
        """
        start = self.sample_time()
        fall = self.falling_edge(self.con, start, start + self.corner.period / 4)
        rise = crossing(*self.trace(self.ckc, fall, start + self.corner.period / 4), self.corner.vdd / 2, rising=True)
        return self.session.values(nodes, (fall + rise) / 2)

    def decision_times(self):
        """Strobe and ready times of the last conversion, from the CLK fall.

        The strobe is the rise of ckc. A comparator whose ready has not risen
        by the read time gets None.
        """
        start = self.sample_time()
        fall = crossing(*self.trace("clk", start - self.corner.period / 8, start + self.corner.period / 4),
                        self.corner.vdd / 2, rising=False)
        strobe = crossing(*self.trace(self.ckc, fall, start + self.corner.period / 4), self.corner.vdd / 2, rising=True)
        stop = self.strobe_time()
        times = []
        for node in self.readies:
            moments, data = self.trace(node, strobe, stop)
            if data[-1] < self.corner.vdd / 2:
                times.append(None)
            else:
                times.append(crossing(moments, data, self.corner.vdd / 2, rising=True) - fall)
        return strobe - fall, times

    def gates(self, j):
        """Saved names of the gates (gp, gm) of main comparator j."""
        return [f"{self.array}{comparator_node(self.corner, j, side)}" for side in ("gp", "gm")]

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class CoreRig(_Rig):
    """latif_core with the bench's source impedance, references and clock."""

    con = "xdut.con"
    ckc = "xdut.ckc"
    array = "xdut.xarray."
    taps = [f"xdut.xarray.tap{j}" for j in range(16)]
    readies = [f"xdut.xarray.rdy{j}" for j in range(16)]

    def __init__(self, corner, log, conversions, start=None):
        start = corner.threshold(16) if start is None else start
        lines = [
            "* latif_core rig",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            f'.include "{_stdcells()}"',
            f".param fast={corner.fast}",
            f'.include "{ROOT}/benches/core_rig.inc"',
            "Vfst fastd 0 {fast*vdd}",
            f"Vsrc vsrc 0 dc {start}",
            ".save " + " ".join(f"v({name})" for name in MAIN + INTERP),
            ".save v(clk) v(ckreg) v(xdut.con) v(xdut.ckc) v(xdut.hold) v(vin) " + " ".join(f"v({tap})" for tap in self.taps),
            ".save " + " ".join(f"v({self.array}{comparator_node(corner, j, side)})" for j in range(16) for side in ("gp", "gm")),
            ".save " + " ".join(f"v({node})" for node in self.readies),
        ]
        super().__init__(corner, lines, ["vsrc"], log, conversions)


class ArrayRig(_Rig):
    """latif_array and latif_clock, each comparator input from its own source.

    Each input is driven through 1 kOhm onto 200 fF, about one sixteenth of
    the hold node, so that the comparators keep their own inputs.
    """

    con = "con"
    ckc = "ckc"
    array = "xarray."
    taps = [f"xarray.tap{j}" for j in range(16)]
    readies = [f"xarray.rdy{j}" for j in range(16)]

    # Between its edges the array only settles, and the truncation error
    # sets the step there once the limit is 2 ns instead of 0.5 ns. That
    # drops a fifth of the points of a conversion at 10 MS/s.
    steps = {0: STEPS, 1: 50}

    def __init__(self, corner, log, conversions):
        lines = [
            "* latif_array rig",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            f'.include "{_stdcells()}"',
            f".param fast={corner.fast}",
            f'.include "{ROOT}/benches/array_rig.inc"',
            # KLU factors this matrix in under half the time of Sparse 1.3
            ".option klu",
        ]
        for j in range(16):
            lines += [f"Vs{j} s{j} 0 dc {corner.threshold(2 * j + 1)}",
                      f"Rs{j} s{j} in{j} 1k",
                      f"Cs{j} in{j} 0 200f"]
        lines.append(".save " + " ".join(f"v({name})" for name in MAIN + INTERP))
        lines.append(".save v(clk) v(con) v(ckc) " + " ".join(f"v({tap})" for tap in self.taps))
        lines.append(".save " + " ".join(f"v({node})" for node in self.readies))
        lines.append(".save " + " ".join(f"v({self.array}{comparator_node(corner, j, side)})" for j in range(16) for side in ("gp", "gm")))
        super().__init__(corner, lines, [f"vs{j}" for j in range(16)], log, conversions)
