# -----------------------------------------------------------------------------
# latif/model.py
# Parameters and Icarus runs of the real-number model
# -----------------------------------------------------------------------------
"""The SystemVerilog model's parameter file, and its two testbenches.

Times are written in ns and voltages in V, as the model reads them.
"""

import dataclasses
import math
import os
import pathlib
import re

import numpy

from latif import icarus, sine

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = icarus.MODEL
ENCODER = icarus.ENCODER

# Coherent record at 10 MS/s, bin 2047 of 4096 (4.9976 MHz)
SINE_SAMPLES = 4096
SINE_CYCLES = 2047
SINE_PERIOD_NS = 100.0


class ModelError(RuntimeError):
    """The model could not be built or run, or printed something unexpected."""


@dataclasses.dataclass(frozen=True)
class Side:
    """Decision time strobe + tau ln(vdd / (gain |d|)), in ns."""

    strobe: float
    tau: float
    gain: float

    def time(self, difference, vdd):
        return self.strobe + self.tau * math.log(vdd / (self.gain * max(abs(difference), 1e-6)))


@dataclasses.dataclass(frozen=True)
class Comparator:
    tap: float
    offset: float
    below: Side
    above: Side

    @property
    def threshold(self):
        return self.tap + self.offset

    def time(self, volts, vdd):
        difference = volts - self.threshold
        return (self.above if difference > 0 else self.below).time(difference, vdd)


@dataclasses.dataclass(frozen=True)
class Parameters:
    vdd: float
    vrefn: float
    vrefp: float
    comparators: tuple
    timecomp: tuple = (0.0,) * 15
    sample_tau: float = 0.5
    pedestal: float = 0.0
    pedestal_slope: float = 0.0

    def __post_init__(self):
        if len(self.comparators) != 16 or len(self.timecomp) != 15:
            raise ValueError("16 comparators and 15 time comparators are needed")
        values = [self.vdd, self.vrefn, self.vrefp, self.sample_tau, self.pedestal, self.pedestal_slope, *self.timecomp]
        for comparator in self.comparators:
            values += [comparator.tap, comparator.offset]
            for side in (comparator.below, comparator.above):
                values += [side.strobe, side.tau, side.gain]
                if not (side.tau > 0 and side.gain > 0):
                    raise ValueError(f"tau and gain must be positive, not {side}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError("parameters hold NaN or inf")
        if self.sample_tau <= 0:
            raise ValueError("sample_tau must be positive")

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / 32

    def write(self, path):
        def number(value):
            return repr(float(value))

        lines = [
            "# latif_model parameters, written by latif/model.py",
            f"supply     {number(self.vdd)}",
            f"reference  {number(self.vrefn)} {number(self.vrefp)}",
            f"sampler    {number(self.sample_tau)} {number(self.pedestal)} {number(self.pedestal_slope)}",
            "# comparator j tap offset  strobe tau gain (below)  strobe tau gain (above)",
        ]
        for j, comparator in enumerate(self.comparators):
            below, above = comparator.below, comparator.above
            values = [comparator.tap, comparator.offset, below.strobe, below.tau, below.gain,
                      above.strobe, above.tau, above.gain]
            lines.append(f"comparator {j} " + " ".join(number(value) for value in values))
        lines += [f"timecomp {j} {number(offset)}" for j, offset in enumerate(self.timecomp)]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


def ideal(vdd=1.2, vrefn=0.55, vrefp=1.05, side=Side(1.0, 0.1, 5.0), **others):
    """Comparators on their nominal taps with no offset, all of one speed."""
    lsb = (vrefp - vrefn) / 32
    comparators = tuple(Comparator(vrefn + (2 * j + 1) * lsb, 0.0, side, side) for j in range(16))
    return Parameters(vdd, vrefn, vrefp, comparators, **others)


# --- Icarus ------------------------------------------------------------------

def _simulate(parameters, folder, top, sources, plusargs):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{top}.parameters"
    parameters.write(path)
    try:
        image = icarus.build(folder, top, sources, warnings=("-Wall",))
        return icarus.simulate(image, folder, [f"+model={path}", *plusargs])
    except icarus.IcarusError as error:
        raise ModelError(str(error)) from None


def thresholds(parameters, folder):
    """The model's 31 thresholds at VIN, located by converting, in V."""
    output = _simulate(parameters, folder, "latif_model_thresholds",
                       [MODEL, ROOT / "model" / "latif_model_thresholds.sv"], [])
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"threshold (\d+) (\S+) (\S+)( edge)?", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(1, 32)):
        raise ModelError(f"the model printed thresholds {sorted(found)}, not 1 to 31")
    levels = numpy.array([found[k] for k in range(1, 32)])
    if not numpy.all(numpy.isfinite(levels)):
        raise ModelError("a model threshold is not finite")
    return levels


def sine_codes(parameters, folder, samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=None):
    """Codes of a coherent sine through the model and the encoder RTL."""
    plusargs = [f"+samples={samples}", f"+cycles={cycles}", f"+period={SINE_PERIOD_NS}"]
    if amplitude is not None:
        plusargs.append(f"+amplitude={amplitude!r}")
    output = _simulate(parameters, folder, "latif_model_sine",
                       [MODEL, ENCODER, ROOT / "model" / "latif_model_sine.sv"], plusargs)
    codes = {}
    for line in output.splitlines():
        match = re.fullmatch(r"code (\d+) (\d+)", line.strip())
        if match:
            codes[int(match.group(1))] = int(match.group(2))
    if sorted(codes) != list(range(samples)):
        raise ModelError(f"the model printed {len(codes)} codes, not {samples}")
    return numpy.array([codes[n] for n in range(samples)])


def sndr(parameters, folder):
    """SNDR in dB of the model's codes for a full-scale sine near Nyquist."""
    codes = sine_codes(parameters, folder)
    return sine.sndr_db(codes, SINE_CYCLES, expected_samples=SINE_SAMPLES), codes


def interpolated_threshold(parameters, j):
    """Where comparators j and j + 1 tie, by bisection in Python, in V."""
    low = parameters.comparators[j].threshold
    high = parameters.comparators[j + 1].threshold
    if high <= low:
        raise ValueError(f"main thresholds {j} and {j + 1} are not rising")

    def faster(volts):
        return (parameters.comparators[j].time(volts, parameters.vdd) + parameters.timecomp[j]
                < parameters.comparators[j + 1].time(volts, parameters.vdd))

    for _ in range(60):
        middle = (low + high) / 2
        if faster(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def timecomp_offset_for(parameters, j, volts):
    """The time offset of time comparator j that puts its threshold at volts."""
    vdd = parameters.vdd
    return parameters.comparators[j + 1].time(volts, vdd) - parameters.comparators[j].time(volts, vdd)


def environment_folder(name):
    """A scratch folder for the model under the bench's own folder."""
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise SystemExit("SIGNOFF_DIR is not set; run this bench through signoff")
    return pathlib.Path(base) / name
