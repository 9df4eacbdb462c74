# ------------------------------------------------------------------------------
# test_spicerun.py     Netlist assembly for command benches
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import spicerun

NETLIST = """* cells
.subckt core A B VSS
R1 A n1 1k
R2 n1 B 1k
.ends core
.subckt integrator CINT VSS
C1 CINT VSS 1p
.ends integrator
.subckt bias X VSS
.subckt inner Y VSS
R3 Y VSS 1k
.ends inner
X1 X VSS inner
.ends bias
"""


def test_named_subcircuits_are_left_out():
    text = spicerun.without_subcircuits(NETLIST, ["CORE", "bias"])
    assert ".subckt integrator" in text and "C1 CINT VSS 1p" in text
    assert "core" not in text.lower().replace("* cells", "")
    assert "inner" not in text and "R3" not in text


def test_other_subcircuits_stay_whole():
    text = spicerun.without_subcircuits(NETLIST, ["integrator"])
    assert text.count(".subckt") == 3 and text.count(".ends") == 3
    assert "R1 A n1 1k" in text and "R3 Y VSS 1k" in text


def test_missing_ends_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.without_subcircuits(NETLIST.replace(".ends integrator\n", ""), ["core"])


def test_stray_ends_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.without_subcircuits(".ends core\n" + NETLIST, ["core"])


def test_schematic_replaces_every_drawn_leaf(tmp_path, monkeypatch):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    text = spicerun.netlist_text(schematic=True)
    assert "C1 CINT VSS 1p" not in text and "R1 A n1 1k" not in text
    for block in spicerun.DRAWN_SCHEMATIC:
        assert text.lower().count(f".subckt {block} ") == 1
    assert ".subckt channel " in text.lower()


def test_extractions_stay_without_schematic(tmp_path, monkeypatch):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    text = spicerun.netlist_text()
    assert "C1 CINT VSS 1p" in text and "R1 A n1 1k" in text
    assert ".subckt comparator " not in text.lower()
