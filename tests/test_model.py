# -----------------------------------------------------------------------------
# tests/test_model.py
# Known answers of the real-number model
# -----------------------------------------------------------------------------

import dataclasses
import math
import shutil

import numpy
import pytest

from latif import icarus, model, sine

IDEAL_5_BIT = 6.02 * 5 + 1.76


@pytest.fixture(autouse=True)
def icarus_installed():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def nominal(parameters):
    return parameters.vrefn + parameters.lsb * numpy.arange(1, 32)


def ideal_codes(parameters, samples=model.SINE_SAMPLES, cycles=model.SINE_CYCLES):
    """A numpy quantizer of the same sine, sampled at the same instants."""
    middle = (parameters.vrefp + parameters.vrefn) / 2
    volts = middle + (parameters.vrefp - parameters.vrefn) / 2 * numpy.sin(
        2 * math.pi * cycles * (numpy.arange(samples) + 0.5) / samples)
    return numpy.searchsorted(nominal(parameters), volts)


# --- Known answers -----------------------------------------------------------

def test_zero_offsets_give_the_ideal_5_bit_sndr(tmp_path):
    parameters = model.ideal()
    sndr, codes = model.sndr(parameters, tmp_path)
    reference = sine.sndr_db(ideal_codes(parameters), model.SINE_CYCLES, expected_samples=model.SINE_SAMPLES)
    assert abs(sndr - reference) < 0.2
    assert abs(sndr - IDEAL_5_BIT) < 0.25
    assert codes.min() == 0 and codes.max() == 31


def test_zero_offsets_give_the_nominal_thresholds(tmp_path):
    parameters = model.ideal()
    levels = model.thresholds(parameters, tmp_path)
    assert numpy.max(numpy.abs(levels - nominal(parameters))) < 1e-6


def test_halved_full_scale_loses_6_db(tmp_path):
    parameters = model.ideal()
    full, _ = model.sndr(parameters, tmp_path / "full")
    codes = model.sine_codes(parameters, tmp_path / "half", amplitude=(parameters.vrefp - parameters.vrefn) / 4)
    half = sine.sndr_db(codes, model.SINE_CYCLES, expected_samples=model.SINE_SAMPLES)
    assert abs(full - half - 6.0) < 0.6


def test_sampler_pedestal_moves_every_threshold(tmp_path):
    shifted = model.ideal(pedestal=2e-3)
    levels = model.thresholds(shifted, tmp_path)
    assert numpy.max(numpy.abs(levels - (nominal(shifted) - 2e-3))) < 1e-6


def test_offsets_and_asymmetric_speed(tmp_path):
    base = model.ideal()
    rng = numpy.random.default_rng(5)
    comparators = tuple(
        dataclasses.replace(comparator, offset=float(rng.normal(0, 3e-3)),
                            above=model.Side(1.0, 0.15, 4.0))
        for comparator in base.comparators)
    parameters = dataclasses.replace(base, comparators=comparators)
    levels = model.thresholds(parameters, tmp_path)
    mains = numpy.array([comparator.threshold for comparator in comparators])
    assert numpy.max(numpy.abs(levels[0::2] - mains)) < 1e-6
    expected = [model.interpolated_threshold(parameters, j) for j in range(15)]
    assert numpy.max(numpy.abs(levels[1::2] - expected)) < 1e-6


def test_time_offset_mapping_hits_its_target(tmp_path):
    base = model.ideal()
    targets = [base.comparators[j].threshold + base.lsb * (1 + 0.3 * math.sin(j)) for j in range(15)]
    offsets = tuple(model.timecomp_offset_for(base, j, targets[j]) for j in range(15))
    levels = model.thresholds(dataclasses.replace(base, timecomp=offsets), tmp_path)
    assert numpy.max(numpy.abs(levels[1::2] - targets)) < 1e-6


def test_swapped_ready_order_breaks_the_codes(tmp_path):
    base = model.ideal()
    # A time comparator wired the wrong way round decides the opposite race.
    late = tuple(-5.0 for _ in range(15))
    sndr, _ = model.sndr(dataclasses.replace(base, timecomp=late), tmp_path)
    good, _ = model.sndr(base, tmp_path / "good")
    assert sndr < good - 5


def test_dnl_of_the_model_thresholds(tmp_path):
    parameters = model.ideal()
    levels = model.thresholds(parameters, tmp_path)
    assert sine.dnl_lsb(levels, parameters.lsb) < 1e-3


# --- Files and failures ------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters"
    model.ideal(sample_tau=0.7).write(path)
    text = path.read_text()
    assert "sampler    0.7" in text
    lines = text.splitlines()
    assert sum(line.startswith("comparator ") for line in lines) == 16
    assert sum(line.startswith("timecomp ") for line in lines) == 15


def test_numpy_values_are_written_as_plain_numbers(tmp_path):
    parameters = model.ideal(sample_tau=numpy.float64(0.7), pedestal=numpy.float64(1e-3),
                             pedestal_slope=numpy.float64(0.006))
    levels = model.thresholds(parameters, tmp_path)
    assert "np." not in (tmp_path / "latif_model_thresholds.parameters").read_text()
    assert numpy.all(numpy.isfinite(levels))


@pytest.mark.parametrize("bad", ["comparator 3 0.6\n", "nokey 1\n", "comparator 16 0 0 1 1 1 1 1 1\n"])
def test_bad_parameter_file_fails(tmp_path, bad):
    image = icarus.build(tmp_path, "latif_model_thresholds",
                         [model.MODEL, model.ROOT / "model" / "latif_model_thresholds.sv"])
    path = tmp_path / "bad"
    path.write_text(bad)
    with pytest.raises(icarus.IcarusError):
        icarus.simulate(image, tmp_path, [f"+model={path}"])


def test_missing_parameter_file_fails(tmp_path):
    image = icarus.build(tmp_path, "latif_model_thresholds",
                         [model.MODEL, model.ROOT / "model" / "latif_model_thresholds.sv"])
    with pytest.raises(icarus.IcarusError):
        icarus.simulate(image, tmp_path, [f"+model={tmp_path / 'none'}"])


def test_non_positive_tau_is_refused():
    with pytest.raises(ValueError):
        model.ideal(side=model.Side(1.0, 0.0, 5.0))


def test_tie_outside_its_main_thresholds_leaves_a_missing_code(tmp_path):
    base = model.ideal()
    low = base.comparators[4].threshold
    offsets = [0.0] * 15
    offsets[4] = -2.0
    levels = model.thresholds(dataclasses.replace(base, timecomp=tuple(offsets)), tmp_path)
    assert abs(levels[9] - low) < 1e-6
    assert abs(sine.dnl_lsb(levels, base.lsb) - 1.0) < 1e-3
