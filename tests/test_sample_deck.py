# -----------------------------------------------------------------------------
# tests/test_sample_deck.py
# Sample deck rewritten for the netlist in use
# -----------------------------------------------------------------------------
import importlib.util
import pathlib
import types

from test_rig import EXTRACTED, SCHEMATIC

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sample_bench", ROOT / "benches" / "sample.py")
sample = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sample)

DECK = """\
LATIF sample
.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc
.meas tran a find v(xdut.xarray.xs0.xa.gp) at=1n
.meas tran b find v(xdut.xarray.xs7.xb.gm) at=1n
.end
"""


def corner(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return types.SimpleNamespace(netlist=netlist)


def test_extracted_names(tmp_path):
    body = sample.rewrite(corner(tmp_path, EXTRACTED), DECK)
    assert "v(xdut.xarray.xs0.xa_gp)" in body
    assert "v(xdut.xarray.xs7.xb_gm)" in body
    assert ".param vdd" not in body
    assert f'.include "{ROOT}/benches/core_rig.inc"' in body


def test_schematic_names_stay(tmp_path):
    body = sample.rewrite(corner(tmp_path, SCHEMATIC), DECK)
    assert "v(xdut.xarray.xs0.xa.gp)" in body
    assert "v(xdut.xarray.xs7.xb.gm)" in body


def test_last_line_of_a_measure_stands():
    output = "gate_error_mv       =  2.78871e-01\npedestal_mv =   failed\n" \
             "pedestal_mv         =  4.70640e-01\nrepeat_mv = 1.0e-02\nrepeat_mv =   failed\n"
    numbers = sample.measures(output)
    assert numbers == {"gate_error_mv": 0.278871, "pedestal_mv": 0.47064}


def test_lines_that_are_not_measures():
    output = "Total analysis time (seconds) = 470.647\nNo. of Data Rows : 9597\n"
    assert sample.measures(output) == {}


def test_unknown_deck_stops():
    try:
        sample.main(["nosuch"])
    except SystemExit as stop:
        assert "usage" in str(stop)
    else:
        raise AssertionError("an unknown deck ran")


def test_each_deck_measures_its_figures():
    for name in sample.DECKS:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        for figure in sample.DECKS[name]:
            assert f".meas tran {figure} " in text


SLOPE = 4e6


def ramps(delays, pedestal=0.4e-3, slope=SLOPE):
    """Pins and gates of a sampler whose instant at each level is known."""
    numbers = {}
    for index, (level, delay) in enumerate(zip((0.55, 0.65, 0.80, 0.95, 1.05), delays)):
        for k, sign in ((2 * index + 1, 1), (2 * index + 2, -1)):
            pin = level - sign * 0.017
            numbers[f"pin_{k}"] = pin
            numbers[f"gate_{k}"] = pin + sign * slope * delay + pedestal
    return numbers


def test_known_instants():
    delays = (-1.5e-9, -0.8e-9, -0.2e-9, 0.1e-9, 0.25e-9)
    instant = sample.instants(ramps(delays), SLOPE)
    for level, delay in zip(sample.LEVELS, delays):
        assert abs(instant[level] - delay * 1e9) < 1e-9
    assert abs(sample.aperture_figures(ramps(delays), SLOPE)["spread_ns"] - 1.75) < 1e-9


def test_spread_from_either_end():
    early_first = sample.aperture_figures(ramps((-1e-9, 0, 0, 0, 0.5e-9)), SLOPE)["spread_ns"]
    late_first = sample.aperture_figures(ramps((0.5e-9, 0, 0, 0, -1e-9)), SLOPE)["spread_ns"]
    assert abs(early_first - 1.5) < 1e-9 and abs(late_first - 1.5) < 1e-9


def test_pedestal_does_not_move_the_instant():
    delays = (0.3e-9,) * 5
    a = sample.instants(ramps(delays, pedestal=0), SLOPE)
    b = sample.instants(ramps(delays, pedestal=5e-3), SLOPE)
    assert all(abs(a[level] - b[level]) < 1e-9 for level in sample.LEVELS)


def test_missing_ramp_fails():
    numbers = ramps((0,) * 5)
    del numbers["gate_6"]
    try:
        sample.instants(numbers, SLOPE)
    except KeyError:
        return
    raise AssertionError("a missing gate reading gave an instant")


def test_slope_from_the_deck():
    assert sample.ramp_slope((ROOT / "benches" / "aperture.sp").read_text()) == 4e6
    try:
        sample.ramp_slope(".param slope = 4e6\n.param slope = 2e6\n")
    except SystemExit:
        return
    raise AssertionError("two slopes were taken")


def test_wrong_slope_scales_the_instant():
    delays = (0.5e-9,) * 5
    instant = sample.instants(ramps(delays), 2 * SLOPE)
    assert abs(instant["080"] - 0.25) < 1e-9
