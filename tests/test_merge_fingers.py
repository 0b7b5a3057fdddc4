import pytest

from merge_fingers import merge, value

MODELS = {"sg13_lv_nmos"}

NETLIST = """* extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1.5u l=2.5u
X1 B G A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=1.5u l=2.5u
X2 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=4u l=0.13u
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1n pd=1u as=1n ps=1u w=4u l=0.13u
Cw0 A B 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_value():
    assert value("1.5u") == pytest.approx(1.5e-6)
    assert value("0.285p") == pytest.approx(0.285e-12)
    assert value("0.01448") == pytest.approx(0.01448)
    with pytest.raises(ValueError):
        value("abc")


def test_parallel_fingers_merge_with_turned_areas():
    merged, dropped = merge(NETLIST, MODELS)
    assert dropped == 1
    found = devices(merged)
    assert len(found) == 2
    long_device = next(fields for fields in found if params(fields)["l"] == "2.5u")
    assert long_device[1:5] == ["A", "G", "B", "VSS"]
    values = params(long_device)
    assert value(values["w"]) == pytest.approx(3e-6)
    assert values["ng"] == "2"
    # X1 is turned round: its source area lies on A, the drain of the merged device
    assert value(values["ad"]) == pytest.approx(0.7e-12)
    assert value(values["as"]) == pytest.approx(0.3e-12)
    assert value(values["pd"]) == pytest.approx(5e-6)
    assert value(values["ps"]) == pytest.approx(2e-6)
    assert "Cw0 A B 1.5e-15" in merged


def test_different_lengths_stay_apart():
    merged, _ = merge(NETLIST, MODELS)
    lengths = sorted(params(fields)["l"] for fields in devices(merged))
    assert lengths == ["0.13u", "2.5u"]


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        merge(NETLIST.replace(".ends cell\n", ""), MODELS)
    with pytest.raises(ValueError):
        merge(NETLIST.replace("w=4u", "w=four"), MODELS)
    with pytest.raises(ValueError):
        merge(NETLIST.replace(" w=1.5u", "", 1), MODELS)
