# -----------------------------------------------------------------------------
# tests/test_sine.py
# Sine-fit SNDR and DNL against records with known answers
# -----------------------------------------------------------------------------
import math

import numpy
import pytest

from latif.sine import SineError, dnl_lsb, sndr_db

SAMPLES = 4096
CYCLES  = 1999
IDEAL_5_BIT = 6.02 * 5 + 1.76


def sine(amplitude, samples=SAMPLES, cycles=CYCLES, offset=0.0, phase=0.3):
    index = numpy.arange(samples)
    return offset + amplitude * numpy.sin(2 * math.pi * cycles * index / samples + phase)


def quantize(volts, bits=5):
    return numpy.clip(numpy.floor(volts), 0, 2 ** bits - 1)


# --- Known answers -----------------------------------------------------------

def test_ideal_5_bit_quantizer():
    codes = quantize(sine(16 - 1e-9, offset=16))
    assert abs(sndr_db(codes, CYCLES, expected_samples=SAMPLES) - IDEAL_5_BIT) < 1.0


def test_known_noise():
    noise = numpy.random.default_rng(3).normal(0.0, 0.01, 8192)
    record = sine(1.0, samples=8192, cycles=4093, offset=0.2) + noise
    expected = 10 * math.log10(0.5 / 0.01 ** 2)
    assert abs(sndr_db(record, 4093, expected_samples=8192) - expected) < 0.3


def test_known_distortion():
    third = 0.01 * numpy.sin(2 * math.pi * 3 * CYCLES * numpy.arange(SAMPLES) / SAMPLES)
    record = sine(1.0) + third
    assert abs(sndr_db(record, CYCLES, expected_samples=SAMPLES) - 40.0) < 0.05


def test_halved_amplitude_loses_6_db():
    noise = numpy.random.default_rng(5).normal(0.0, 0.01, SAMPLES)
    full = sndr_db(sine(1.0) + noise, CYCLES, expected_samples=SAMPLES)
    half = sndr_db(sine(0.5) + noise, CYCLES, expected_samples=SAMPLES)
    assert abs(full - half - 6.02) < 0.3

    full = sndr_db(quantize(sine(16 - 1e-9, offset=16)), CYCLES, expected_samples=SAMPLES)
    half = sndr_db(quantize(sine(8, offset=16)), CYCLES, expected_samples=SAMPLES)
    assert abs(full - half - 6.02) < 1.0


def test_full_scale_reference():
    codes = quantize(sine(8, offset=16))
    plain = sndr_db(codes, CYCLES, expected_samples=SAMPLES)
    referred = sndr_db(codes, CYCLES, 16, expected_samples=SAMPLES)
    assert abs(referred - plain - 6.02) < 0.3
    assert abs(referred - IDEAL_5_BIT) < 1.0


def test_phase_and_offset_do_not_matter():
    noise = numpy.random.default_rng(9).normal(0.0, 0.02, SAMPLES)
    base = sndr_db(sine(1.0) + noise, CYCLES, expected_samples=SAMPLES)
    shifted = sndr_db(sine(1.0, offset=-3.0) + noise, CYCLES, expected_samples=SAMPLES)
    turned = sndr_db(sine(1.0, phase=2.1) + noise, CYCLES, expected_samples=SAMPLES)
    assert abs(base - shifted) < 1e-6
    assert abs(base - turned) < 0.1


# --- Bad records -------------------------------------------------------------

def test_truncated_record_raises():
    record = sine(1.0) + numpy.random.default_rng(1).normal(0.0, 0.01, SAMPLES)
    assert sndr_db(record, CYCLES, expected_samples=SAMPLES) > 30
    with pytest.raises(SineError, match="expected"):
        sndr_db(record[:-1], CYCLES, expected_samples=SAMPLES)
    with pytest.raises(SineError, match="expected"):
        sndr_db(record[: SAMPLES // 2], CYCLES, expected_samples=SAMPLES)


def test_expected_samples_is_required():
    with pytest.raises(TypeError):
        sndr_db(sine(1.0), CYCLES)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_raises(bad):
    record = sine(1.0)
    record[100] = bad
    with pytest.raises(SineError, match="NaN or inf"):
        sndr_db(record, CYCLES, expected_samples=SAMPLES)


def test_garbled_record_raises():
    with pytest.raises(SineError, match="numeric"):
        sndr_db(["a"] * SAMPLES, CYCLES, expected_samples=SAMPLES)
    with pytest.raises(SineError, match="not an array"):
        sndr_db([[1.0, 2.0], [3.0]] * 64, 31, expected_samples=128)
    with pytest.raises(SineError, match="dimensions"):
        sndr_db(numpy.zeros((64, 64)), 31, expected_samples=64)


def test_short_record_raises():
    with pytest.raises(SineError, match="shorter"):
        sndr_db(sine(1.0, samples=32, cycles=7), 7, expected_samples=32)
    assert sndr_db(sine(1.0, samples=64, cycles=7) + 0.001 * numpy.cos(numpy.arange(64)),
                   7, expected_samples=64) > 40


@pytest.mark.parametrize("cycles, message", [
    (1999.0, "integer"),
    (1999.5, "integer"),
    (True, "integer"),
    (2000, "coprime"),
    (2048, "Nyquist"),
    (3001, "Nyquist"),
    (0, "Nyquist"),
    (-7, "Nyquist"),
])
def test_bad_cycles_raise(cycles, message):
    with pytest.raises(SineError, match=message):
        sndr_db(sine(1.0), cycles, expected_samples=SAMPLES)


def test_bad_full_scale_raises():
    with pytest.raises(SineError):
        sndr_db(sine(1.0) + 0.01 * numpy.cos(numpy.arange(SAMPLES)), CYCLES, 0.0,
                expected_samples=SAMPLES)


# --- DNL ---------------------------------------------------------------------

LSB = 0.015625


def levels(widths, start=0.55 + LSB):
    return list(start + LSB * numpy.concatenate([[0.0], numpy.cumsum(widths)]))


def test_dnl_of_ideal_thresholds_is_zero():
    assert dnl_lsb(levels([1.0] * 30), LSB) < 1e-9


@pytest.mark.parametrize("widths, worst", [
    ([1.4] + [1.0] * 28 + [0.7], 0.4),
    ([0.7] + [1.0] * 28 + [1.4], 0.4),
    ([1.2] + [1.0] * 28 + [0.5], 0.5),
    ([0.5] + [1.0] * 28 + [1.2], 0.5),
    ([1.0] * 14 + [1.3, 0.9] + [1.0] * 14, 0.3),
    ([1.0] * 14 + [0.9, 1.3] + [1.0] * 14, 0.3),
])
def test_dnl_picks_the_worst_code(widths, worst):
    assert abs(dnl_lsb(levels(widths), LSB) - worst) < 1e-9


def test_dnl_scales_with_lsb():
    thresholds = levels([1.0] * 30)
    assert abs(dnl_lsb(thresholds, LSB / 2) - 1.0) < 1e-9
    assert abs(dnl_lsb(thresholds, 2 * LSB) - 0.5) < 1e-9


def test_missing_code_is_minus_one_lsb():
    assert abs(dnl_lsb(levels([1.0] * 10 + [0.0] + [1.0] * 19), LSB) - 1.0) < 1e-9


def test_non_monotonic_thresholds_raise():
    thresholds = levels([1.0] * 30)
    thresholds[10], thresholds[11] = thresholds[11], thresholds[10]
    with pytest.raises(SineError, match="fall"):
        dnl_lsb(thresholds, LSB)
    with pytest.raises(SineError, match="fall"):
        dnl_lsb(levels([1.0] * 30)[::-1], LSB)


@pytest.mark.parametrize("thresholds, lsb", [
    ([0.6, math.nan, 0.63], LSB),
    ([0.6], LSB),
    (["0.6", "0.7"], LSB),
    ([0.6, None, 0.63], LSB),
    ([0.6, 0.62], 0.0),
    ([0.6, 0.62], math.nan),
])
def test_garbled_thresholds_raise(thresholds, lsb):
    with pytest.raises(SineError):
        dnl_lsb(thresholds, lsb)
