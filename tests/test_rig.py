# -----------------------------------------------------------------------------
# tests/test_rig.py
# Node names of the comparators in schematic and extracted netlists
# -----------------------------------------------------------------------------
import pathlib
import types

import pytest

from latif.rig import comparator_node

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
