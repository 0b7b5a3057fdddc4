"""Known answers for the load measurement of benches/stability.sp, run on a capacitor instead of the arrays."""

from pathlib import Path

import pytest
from deck import figures

ROOT = Path(__file__).resolve().parents[1]


def measurement():
    """The bench's control lines that turn the ammeter current and the CALA voltage into load_*_pf."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    start = text.index("* load measurement: from here")
    end = text.index("* load measurement: to here")
    return text[start:end]


def run(tmp_path, element_lines, side="a"):
    deck = "\n".join([
        "* capacitor in place of the arrays",
        "VS src 0 dc 0 ac 1",
        "RS src cal" + side + " 1k",
        *element_lines,
        ".control",
        "ac dec 40 1k 20g",
        f"set side = {side}",
        "set span = r2",
        measurement(),
        ".endc",
        ".end",
        "",
    ])
    return figures(tmp_path, "load.sp", deck)


@pytest.mark.parametrize("side, farad, picofarad", [("a", "1p", 1.0), ("b", "0.47p", 0.47), ("a", "2.2p", 2.2)])
def test_capacitor(tmp_path, side, farad, picofarad):
    figures = run(tmp_path, [f"VL{side.upper()} cal{side} cal{side}w 0", f"CL cal{side}w 0 {farad}"], side)
    assert figures[f"load_{side}_r2_pf"] == pytest.approx(picofarad, rel=0.005)


def test_resistor_beside_the_capacitor_is_left_out(tmp_path):
    figures = run(tmp_path, ["VLA cala calaw 0", "CL calaw 0 1p", "RL calaw 0 10k"])
    assert figures["load_a_r2_pf"] == pytest.approx(1.0, rel=0.005)


def test_load_on_the_mirror_side_is_not_counted(tmp_path):
    figures = run(tmp_path, ["VLA cala calaw 0", "CL calaw 0 1p", "CM cala 0 3p"])
    assert figures["load_a_r2_pf"] == pytest.approx(1.0, rel=0.005)


def test_no_ammeter_gives_no_figure(tmp_path):
    figures = run(tmp_path, ["CL cala 0 1p"])
    assert "load_a_r2_pf" not in figures


def test_failed_side_keeps_no_value_of_the_side_before(tmp_path):
    block = measurement()
    deck = "\n".join([
        "* side a measured, side b without its ammeter",
        "VS src 0 dc 0 ac 1", "RS src cala 1k", "RT src calb 1k",
        "VLA cala calaw 0", "CL calaw 0 1p", "CB calb 0 1p",
        ".control", "ac dec 40 1k 20g", "set span = r2",
        "set side = a", block, "set side = b", block,
        ".endc", ".end", ""])
    printed = figures(tmp_path, "two.sp", deck)
    assert printed["load_a_r2_pf"] == pytest.approx(1.0, rel=0.005)
    assert "load_b_r2_pf" not in printed
