"""Known answers for the decision weighting of benches/noise.sp, run on a resistor instead of the circuit."""

import math
import re
import shutil
from pathlib import Path

import pytest
from deck import figures

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
INTEGRATION = 15e-9
TABLE = ROOT / "benches" / "noise_final.inc"
REPEATS = int(re.search(r"(?m)^\.param final_repeats=(\d+)", (ROOT / "benches" / "noise.sp").read_text())[1])



def weighting():
    """The bench's control lines from the transfer analysis up to the decision figures."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    start = text.index("* transfer from CALA to the gain nodes")
    end = text.index("* shares of the weighted noise power by group")
    return text[start:end]


def run(tmp_path, element_lines, full_scale_ma=0.5):
    deck = "\n".join([
        "* resistor in place of the calibration front end",
        f".include {TABLE}",
        f"VFS fs 0 {full_scale_ma}",
        f"VREP repeats 0 {REPEATS}",
        f"VINT integration 0 {INTEGRATION * 1e9}",
        "IIN 0 gain dc 0 ac 1",
        *element_lines,
        ".control",
        "op",
        "let lsb = v(fs) * 1e-3 / 1024",
        "let repeats = v(repeats)",
        "set lsb_value = $&lsb",
        "set repeats_value = $&repeats",
        "let integration_s = v(integration) * 1e-9",
        "set integration_value = $&integration_s",
        weighting(),
        ".endc",
        ".end",
        "",
    ])
    return figures(tmp_path, "window.sp", deck)


def expected(resistance, tau, full_scale_ma):
    density = 4 * BOLTZMANN * KELVIN / resistance
    decay = 1 / tau
    q = math.exp(-decay * INTEGRATION)
    variance = density * decay * (1 + q) / (4 * (1 - q))
    lsb = full_scale_ma * 1e-3 / 1024
    sigma_d_code = math.sqrt(variance) / (0.5 * lsb)
    sigma_delta_lsb = 0.25 * sigma_d_code * math.sqrt(math.pi / REPEATS)
    return sigma_d_code, sigma_delta_lsb


def table_rms_lsb(sigma_d_code):
    """rms of delta in LSB from the walk's table, interpolated as the bench does."""
    import numpy as np
    from final_decisions import read_table

    read = read_table(TABLE.read_text())
    return 0.25 * float(np.interp(sigma_d_code, read["sigma"], read["final"]))


@pytest.mark.parametrize("resistance, capacitance", [(1e3, 9e-12), (10e3, 100e-12)])
def test_white_resistor(tmp_path, resistance, capacitance):
    figures = run(tmp_path, [f"R1 gain 0 {resistance}", f"C1 gain 0 {capacitance}"])
    sigma_d_code, sigma_delta_lsb = expected(resistance, resistance * capacitance, 0.5)
    assert figures["sigma_d_code"] == pytest.approx(sigma_d_code, rel=0.03)
    assert figures["sigma_delta_lsb"] == pytest.approx(sigma_delta_lsb, rel=0.03)
    assert figures["sigma_delta_single_lsb"] == pytest.approx(0.25 * math.sqrt(2) * sigma_d_code, rel=0.03)
    assert figures["delta_rms_lsb"] == pytest.approx(table_rms_lsb(figures["sigma_d_code"]), rel=1e-3)


def test_long_tau_tends_to_boxcar(tmp_path):
    resistance = 10e3
    figures = run(tmp_path, [f"R1 gain 0 {resistance}", "C1 gain 0 1n"])
    lsb = 0.5e-3 / 1024
    boxcar = math.sqrt(4 * BOLTZMANN * KELVIN / resistance / (2 * INTEGRATION)) / (0.5 * lsb)
    assert figures["sigma_d_code"] == pytest.approx(boxcar, rel=0.03)


def test_range_scales_the_code(tmp_path):
    lines = ["R1 gain 0 1k", "C1 gain 0 9p"]
    small = run(tmp_path, lines, 0.5)["sigma_d_code"]
    large = run(tmp_path, lines, 2)["sigma_d_code"]
    assert small / large == pytest.approx(4, rel=0.01)


def test_no_pole_gives_no_figure(tmp_path):
    figures = run(tmp_path, ["R1 gain 0 1k"])
    assert "sigma_delta_lsb" not in figures
