# -----------------------------------------------------------------------------
# latif/sine.py
# Sine-fit SNDR and DNL from located thresholds
# -----------------------------------------------------------------------------
"""SNDR of a coherent record by a three-parameter sine fit, and DNL."""

import math
import numbers

import numpy

MINIMUM_SAMPLES = 64


class SineError(ValueError):
    """A record or a threshold list that cannot give a figure."""


def _numeric(values, what):
    try:
        array = numpy.asarray(values)
    except ValueError as error:
        raise SineError(f"{what} are not an array: {error}") from None
    if array.dtype.kind not in "iuf":
        raise SineError(f"{what} are not numeric ({array.dtype})")
    return array.astype(float)


def _record(samples, expected_samples):
    record = _numeric(samples, "samples")
    if record.ndim != 1:
        raise SineError(f"record has {record.ndim} dimensions, not 1")
    if len(record) != expected_samples:
        raise SineError(f"record holds {len(record)} samples, {expected_samples} expected")
    if len(record) < MINIMUM_SAMPLES:
        raise SineError(f"record of {len(record)} samples is shorter than {MINIMUM_SAMPLES}")
    if not numpy.all(numpy.isfinite(record)):
        raise SineError("record holds NaN or inf")
    return record


def _is_integer(value):
    return isinstance(value, (numbers.Integral, numpy.integer)) and not isinstance(value, bool)


def sndr_db(samples, cycles, full_scale=None, *, expected_samples):
    """SNDR in dB of a coherent record holding `cycles` periods.

    The amplitude, phase and offset are fitted at the known frequency and
    everything else counts as noise and distortion. With `full_scale` (the
    peak amplitude of a full-scale sine) the result is referred to full scale.
    """
    if not _is_integer(expected_samples):
        raise SineError(f"expected_samples must be an integer, not {expected_samples!r}")
    record = _record(samples, expected_samples)
    count = len(record)
    if not _is_integer(cycles):
        raise SineError(f"cycles must be an integer, not {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < count / 2:
        raise SineError(f"{cycles} cycles in {count} samples is not below Nyquist")
    if math.gcd(cycles, count) != 1:
        raise SineError(f"{cycles} cycles and {count} samples are not coprime")

    # Linear least squares on cosine, sine and offset
    phase = 2 * math.pi * cycles * numpy.arange(count) / count
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones(count)])
    fit, *_ = numpy.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ fit
    noise = float(numpy.mean(residual ** 2))

    if full_scale is None:
        signal = (fit[0] ** 2 + fit[1] ** 2) / 2
    else:
        if not (math.isfinite(full_scale) and full_scale > 0):
            raise SineError(f"full_scale must be positive, not {full_scale!r}")
        signal = full_scale ** 2 / 2
    if noise == 0:
        raise SineError("record is an exact sine, so its SNDR is undefined")
    if signal == 0:
        return -math.inf
    return 10 * math.log10(signal / noise)


def dnl_lsb(thresholds, lsb):
    """Worst |code width / lsb - 1| over the inner codes of rising thresholds."""
    if not (isinstance(lsb, (numbers.Real, numpy.floating)) and math.isfinite(lsb) and lsb > 0):
        raise SineError(f"lsb must be positive, not {lsb!r}")
    levels = _numeric(thresholds, "thresholds")
    if levels.ndim != 1 or len(levels) < 2:
        raise SineError("at least two thresholds are needed")
    if not numpy.all(numpy.isfinite(levels)):
        raise SineError("thresholds hold NaN or inf")
    widths = numpy.diff(levels)
    if numpy.any(widths < 0):
        first = int(numpy.argmax(widths < 0))
        raise SineError(f"thresholds fall between index {first} and {first + 1}")
    return float(numpy.max(numpy.abs(widths / lsb - 1)))
