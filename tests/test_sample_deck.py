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
