import pytest

from stability_netlist import NetlistError, generate, open_copy

BLOCK = """* amplifier
.subckt amp IN OUT VDD VSS
XM1 OUT G VSS VSS sg13_lv_nmos w=1u l=1u  $ driver
XM2 G IN
+ VSS VSS sg13_lv_nmos w=1u l=1u
XM3 OUT G VDD VDD sg13_lv_pmos w=2u l=1u
.ends amp
"""


def test_gate_moves_to_new_port():
    text = open_copy(BLOCK, "amp", "amp_open", [("XM1", "G", "G_O")])
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_open IN OUT VDD VSS G G_O"
    assert "XM1 OUT G_O VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert "XM3 OUT G VDD VDD sg13_lv_pmos w=2u l=1u" in lines
    assert "XM2 G IN VSS VSS sg13_lv_nmos w=1u l=1u" in lines
    assert lines[-1] == ".ends amp_open"


def test_two_devices_share_one_opening():
    text = open_copy(BLOCK, "amp", "amp_open", [("XM3", "G", "G_O"), ("XM1", "G", "G_O")])
    assert text.splitlines()[0].endswith("VSS G G_O")
    assert text.count("G_O") == 3


def test_wrong_gate_missing_device_and_port_fail():
    with pytest.raises(NetlistError):
        open_copy(BLOCK, "amp", "amp_open", [("XM1", "OUT", "G_O")])
    with pytest.raises(NetlistError):
        open_copy(BLOCK, "amp", "amp_open", [("XM9", "G", "G_O")])
    with pytest.raises(NetlistError):
        open_copy(BLOCK, "amp", "amp_open", [("XM2", "IN", "IN_O")])
    with pytest.raises(NetlistError):
        open_copy(BLOCK, "nope", "amp_open", [("XM1", "G", "G_O")])
    with pytest.raises(NetlistError):
        open_copy(BLOCK.replace(".ends amp", ""), "amp", "amp_open", [("XM1", "G", "G_O")])


def test_committed_copy_is_current():
    from stability_netlist import TARGET
    assert TARGET.read_text() == generate()
