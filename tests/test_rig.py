# -----------------------------------------------------------------------------
# tests/test_rig.py
# Node names of the comparators in schematic and extracted netlists
# -----------------------------------------------------------------------------
import pathlib
import types

import pytest

from latif.rig import PERIOD, ArrayRig, CoreRig, comparator_node, corner_from_environment

SCHEMATIC = """\
.subckt latif_slice holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd vss
Xa holda tapa ckc con conb vt tha rdya vdd vss latif_strongarm
Xb holdb tapb ckc con conb vt thb rdyb vdd vss latif_strongarm
.ends latif_slice
"""

EXTRACTED = """\
.subckt latif_slice holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd vss
X0 xb_xp xb_outp xb_outn vss sg13_lv_nmos w=2u l=0.4u
X1 xa_tail xa_gp xa_xp vss sg13_lv_nmos w=2u l=0.5u
X2 xb_tail xb_gp xb_xm vss sg13_lv_nmos w=2u l=0.5u
C0 xa_gm vss 1f
C1 xb_gm vss 1f
.ends
"""


def corner(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return types.SimpleNamespace(netlist=pathlib.Path(netlist))


@pytest.mark.parametrize("j, node, hierarchical, flat", [
    (0, "gp", "xs0.xa.gp", "xs0.xa_gp"),
    (1, "gm", "xs0.xb.gm", "xs0.xb_gm"),
    (14, "gm", "xs7.xa.gm", "xs7.xa_gm"),
    (15, "gp", "xs7.xb.gp", "xs7.xb_gp"),
])
def test_names_follow_the_netlist(tmp_path, j, node, hierarchical, flat):
    assert comparator_node(corner(tmp_path, SCHEMATIC), j, node) == hierarchical
    assert comparator_node(corner(tmp_path, EXTRACTED), j, node) == flat


def test_netlist_without_the_slice_raises(tmp_path):
    with pytest.raises(ValueError, match="no latif_slice"):
        comparator_node(corner(tmp_path, "* empty\n"), 0, "gp")


# --- Largest time step -------------------------------------------------------

@pytest.mark.parametrize("rig, fast, largest", [
    (ArrayRig, 1, 2e-9),
    (ArrayRig, 0, 5e-9),
    (CoreRig, 1, 0.5e-9),
    (CoreRig, 0, 5e-9),
])
def test_largest_step_follows_the_rig_and_mode(rig, fast, largest):
    assert PERIOD[fast] / rig.steps[fast] == pytest.approx(largest)


# --- Corner from the environment ---------------------------------------------

ENVIRONMENT = {
    "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "1.05", "SIGNOFF_VREFN": "0.55",
    "SIGNOFF_FAST": "1.0", "SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
}


def test_corner_reads_the_environment(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    corner = corner_from_environment()
    assert corner.fast == 1 and corner.period == pytest.approx(100e-9)
    assert corner.threshold(16) == pytest.approx(0.8)


@pytest.mark.parametrize("name, value", [("SIGNOFF_FAST", "0.5"), ("SIGNOFF_HEADER", None), ("SIGNOFF_VDD", "")])
def test_garbled_or_missing_environment_stops(monkeypatch, name, value):
    for key, setting in ENVIRONMENT.items():
        monkeypatch.setenv(key, setting)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        corner_from_environment()
