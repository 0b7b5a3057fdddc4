import re
from pathlib import Path

import stimulus

ROOT = Path(__file__).resolve().parents[1]


def default(path, name, kind="parameter"):
    """Default of a SystemVerilog parameter or localparam of type int in a source file."""
    text = (ROOT / path).read_text()
    found = re.findall(rf"\b{kind}\s+int\s+{name}\s*=\s*(\d+)\s*[,;)\n]", text)
    assert len(found) == 1, f"{name} in {path}"
    return int(found[0])


def test_stimulus_follows_the_controller():
    assert stimulus.WAIT_CLOCKS == default("rtl/unasteer_ctrl.sv", "WAIT_CLOCKS")
    assert stimulus.MSB_SEARCH_BITS == default("rtl/unasteer_ctrl.sv", "MSB_SEARCH_BITS")
    assert stimulus.OFFSET_BITS == default("rtl/unasteer_ctrl.sv", "OFFSET_BITS")
    assert stimulus.RELEASE_CLOCKS == default("rtl/unasteer_ctrl.sv", "RELEASE_CLOCKS", "localparam")
    assert stimulus.DECISION_CLOCKS == default("rtl/unasteer_ctrl.sv", "DECISION_CLOCKS", "localparam")
    assert stimulus.FINAL_REPEATS == default("rtl/unasteer_ctrl_cosim.sv", "FINAL_REPEATS")


def test_testbench_waits_as_the_controller():
    assert default("tb/unasteer_ctrl_tb.sv", "WAIT_CLOCKS", "localparam") == stimulus.WAIT_CLOCKS
    assert default("tb/unasteer_ctrl_tb.sv", "RELEASE_CLOCKS", "localparam") == stimulus.RELEASE_CLOCKS
    assert default("tb/unasteer_ctrl_tb.sv", "PRODUCT_REPEATS", "localparam") == default("rtl/unasteer_ctrl.sv",
                                                                                          "FINAL_REPEATS")


def test_product_count_is_the_controllers():
    import final_decisions

    product = default("rtl/unasteer_ctrl.sv", "FINAL_REPEATS")
    assert stimulus.PRODUCT_REPEATS == product
    assert final_decisions.PRODUCT_REPEATS == product
    assert final_decisions.read_table(final_decisions.TABLE.read_text())["final_repeats"] == product
    assert re.search(rf"(?m)^PRODUCT_REPEATS := {product}$", (ROOT / "Makefile").read_text())


def test_default_reader_finds_one_value():
    import pytest

    with pytest.raises(AssertionError):
        default("rtl/unasteer_ctrl.sv", "NO_SUCH_PARAMETER")
