"""The stability bench's input_margin_31u_deg: the worst margin of the calibration input loops at 31 uA."""

from pathlib import Path

import pytest
from deck import figures

ROOT = Path(__file__).resolve().parents[1]


def between(first, last):
    text = (ROOT / "benches" / "stability.sp").read_text()
    return text[text.index(first):text.index(last)]


def selection():
    return between("* input margin: from here", "* input margin: to here")


def figure():
    return between("* input margin figure: from here", "* input margin figure: to here")


def worst(tmp_path, cases):
    """input_margin_31u_deg after the bench's selection has seen each (loop, high, margin) in turn."""
    lines = [".control", "set worst_input = 180", "set input_seen = 0"]
    for loop, high, margin in cases:
        lines += [f"set loop = {loop}", f"set high = {high}", f"let margin = {margin}", selection()]
    lines += [figure(), ".endc", ".end", ""]
    printed = figures(tmp_path, "pick.sp", "* selection of the worst input margin\nR1 a 0 1\n" + "\n".join(lines))
    return printed.get("input_margin_31u_deg")


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_of_the_two_sides_in_either_order(tmp_path, order):
    cases = [("cal_a", 0, 62.5), ("cal_b", 0, 48.25)][::order]
    assert worst(tmp_path, cases) == pytest.approx(48.25)


def test_other_loops_and_the_high_level_are_left_out(tmp_path):
    cases = [("cal_a", 0, 70), ("copy_a", 0, 30), ("cm", 0, 20), ("diff", 0, 25), ("cal_b", 1, 40), ("cal_a", 1, 35)]
    assert worst(tmp_path, cases) == pytest.approx(70)


def test_a_failed_operating_point_counts_as_no_margin(tmp_path):
    assert worst(tmp_path, [("cal_a", 0, 60), ("cal_b", 0, -999)]) == pytest.approx(-999)


def test_no_input_loop_gives_no_figure(tmp_path):
    assert worst(tmp_path, [("copy_a", 0, 60), ("cal_a", 1, 50)]) is None
