# ------------------------------------------------------------------------------
# test_extraction.py   Parallel device merge of an extracted netlist
# ------------------------------------------------------------------------------
import pytest

from onaratiopulse import extraction

NETLIST = """* core, extracted by Magic
.subckt core A B G VSS
X0 A G VSS VSS sg13_lv_nmos w=0.3u l=200u as=0.1p ad=0.2p ps=1u pd=2u
X1 VSS G A VSS sg13_lv_nmos w=0.3u l=200u as=0.3p ad=0.1p ps=3u pd=1u
X2 A G VSS VSS sg13_lv_nmos w=0.3u l=200u as=0.1p ad=0.2p ps=1u pd=2u m=2
X3 B G VSS VSS sg13_lv_nmos w=0.3u l=200u as=0.1p ad=0.1p ps=1u pd=1u
X4 A G VSS VSS sg13_lv_nmos w=0.15u l=200u as=0.1p ad=0.1p ps=1u pd=1u
X5 A G VSS VSS sg13_lv_pmos w=0.3u l=200u
+ as=0.1p ad=0.1p ps=1u pd=1u
Cw0 A VSS 1.5f
Cw1 B G 0.2f
.ends core
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line[:1] == "X"]


def test_parallel_units_become_one_instance():
    text, before, after = extraction.merge(NETLIST)
    assert (before, after) == (6, 4)
    merged = next(words for words in devices(text) if words[0] == "X0")
    values = dict(word.split("=") for word in merged[6:])
    assert merged[1:6] == ["A", "G", "VSS", "VSS", "sg13_lv_nmos"]
    assert values["m"] == "4"


def test_swapped_source_and_drain_keep_their_areas():
    text, _, _ = extraction.merge(NETLIST)
    merged = next(words for words in devices(text) if words[0] == "X0")
    values = {key: extraction.number(value) for key, value in (word.split("=") for word in merged[6:])}
    # side A: 0.2p (X0), 0.3p (X1, whose source is A), 0.2p twice (X2, m = 2)
    assert values["ad"] * values["m"] == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert values["as"] * values["m"] == pytest.approx(0.4e-12, rel=1e-6, abs=0)
    assert values["pd"] * values["m"] == pytest.approx(9e-6, rel=1e-6, abs=0)
    assert values["ps"] * values["m"] == pytest.approx(4e-6, rel=1e-6, abs=0)


def test_other_sizes_nets_and_models_stay_apart():
    names = [words[0] for words in devices(extraction.merge(NETLIST)[0])]
    assert names == ["X0", "X3", "X4", "X5"]


def test_capacitors_pass_through():
    text, _, _ = extraction.merge(NETLIST)
    assert "Cw0 A VSS 1.5f" in text and "Cw1 B G 0.2f" in text
    assert text.count(".subckt core") == 1 and text.count(".ends core") == 1


def test_garbled_device_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(NETLIST.replace("w=0.15u", "w=0.15x"))


def test_device_without_length_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(NETLIST.replace("X3 B G VSS VSS sg13_lv_nmos w=0.3u l=200u", "X3 B G VSS VSS sg13_lv_nmos w=0.3u"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_file_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core A VSS\nCw0 A VSS 1f\n.ends core\n")
    with pytest.raises(SystemExit):
        extraction.main([str(source), str(tmp_path / "out.spice")])
