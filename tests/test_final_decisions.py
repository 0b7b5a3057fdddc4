import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import final_decisions
from final_decisions import (HEADER, PRODUCT_REPEATS, TABLE, delta_errors, delta_rms, main, phase, read_table,
                             round_delta, table, table_text)


def test_noiseless_delta_is_the_quantisation_alone():
    # Both phases end on floor(b) + 1/2, so delta = 0 and the error is b_A - b_B, rms 1/sqrt(6)
    for repeats in (0, PRODUCT_REPEATS):
        errors = delta_errors(0.0, repeats)
        assert np.all(np.abs(errors) < 1)
        assert delta_rms(0.0, repeats) == pytest.approx(1 / math.sqrt(6), rel=0.02)


def test_one_decision_per_bit_has_the_known_spread():
    # t0 - b is the noise minus a uniform fraction, so delta has the variance 2 sigma^2 + 1/6
    for sigma in (0.5, 1.0):
        assert delta_rms(sigma, 0) == pytest.approx(math.sqrt(2 * sigma ** 2 + 1 / 6), rel=0.02)


def test_many_repeats_reach_the_averaging_limit():
    # A sign decision keeps 2/pi of the information, so each phase's mean scatters by sigma sqrt(pi / 2N)
    # The walk's own step of a code adds to that, 4% at sigma_d = 4 codes, so the tolerance is 6%.
    sigma, repeats = 4.0, 1024
    draw = np.random.default_rng(7)
    balance = draw.uniform(0.0, 1.0, 20000)
    mean = phase(balance, sigma, repeats, draw) / repeats
    assert np.sqrt(np.mean((mean - balance) ** 2)) == pytest.approx(sigma * math.sqrt(math.pi / (2 * repeats)),
                                                                    rel=0.06)
    assert delta_rms(sigma, repeats) == pytest.approx(math.sqrt(math.pi * sigma ** 2 / repeats + 1 / 12), rel=0.06)


def test_repeats_beat_one_decision_per_bit():
    assert delta_rms(0.5, PRODUCT_REPEATS) < 0.5 * delta_rms(0.5, 0)
    assert delta_rms(0.2, PRODUCT_REPEATS) < delta_rms(0.2, 0)


def test_rounding_sends_halves_to_the_even_code():
    assert list(round_delta([8, 24, 40, -8, -24, -40, 9, -9, 7, -7, 0, 32], 16)) == [0, 2, 2, 0, -2, -2, 1, -1,
                                                                                     0, 0, 0, 2]
    assert list(round_delta([1, 3, -1, -3, 2, -2], 2)) == [0, 2, 0, -2, 1, -1]
    values = np.arange(-200, 201)
    assert np.array_equal(round_delta(-values, 16), -round_delta(values, 16))


def test_counts_that_are_not_powers_of_two_are_refused():
    for repeats in (12, 1, 3, -2, 2.0, True):
        with pytest.raises(ValueError):
            delta_rms(0.5, repeats)
    with pytest.raises(ValueError):
        round_delta([8], 0)
    with pytest.raises(ValueError):
        table(0)
    for sigma in (-0.1, math.nan):
        with pytest.raises(ValueError):
            delta_rms(sigma, 16)


def test_command_line_refuses_bad_input(tmp_path):
    for argv in (["--repeats", "12"], ["--repeats", "x"], ["--trials", "1000"], ["--repeats", "0"]):
        with pytest.raises(SystemExit) as stop:
            main(argv + ["--out", str(tmp_path / "table.inc")])
        assert stop.value.code != 0
    assert not (tmp_path / "table.inc").exists()


def test_committed_table_is_the_generators():
    # numpy keeps its generators' streams only within a version, so the figures are compared to 3%
    committed = read_table(TABLE.read_text())
    fresh = read_table(table_text(table(), PRODUCT_REPEATS, final_decisions.TRIALS, final_decisions.SEED))
    assert committed["final_repeats"] == fresh["final_repeats"] == PRODUCT_REPEATS
    assert committed["sigma"] == fresh["sigma"] == pytest.approx([0.05 * index for index in range(31)])
    assert committed["final"] == pytest.approx(fresh["final"], rel=0.03)
    assert committed["single"] == pytest.approx(fresh["single"], rel=0.03)


def test_table_reads_back_and_garbled_tables_fail():
    rows = [(0.0, 0.41, 0.41), (0.05, 0.40, 0.42)]
    text = table_text(rows, 16, 20000, 1)
    read = read_table(text)
    assert read["final_repeats"] == 16
    assert read["sigma"] == [0.0, 0.05]
    assert read["final"] == [0.41, 0.40]
    assert read["single"] == [0.41, 0.42]
    broken = [text.replace(HEADER, "* a table"),
              text.replace(".csparam delta_rms_final_1 = 0.40000\n", ""),
              text.replace("0.42000", "x"),
              text.replace("0.42000", "nan"),
              text + ".csparam sigma_d_0 = 1\n",
              text + ".csparam extra_0 = 1\n",
              text + ".param sigma_d_9 = 1\n",
              text.replace(".csparam noise_points = 2\n", ""),
              ""]
    for garbled in broken:
        with pytest.raises(ValueError):
            read_table(garbled)


def test_ngspice_reads_the_table_as_vectors(tmp_path):
    deck = tmp_path / "table.sp"
    deck.write_text(f"""* reading the final-decision table
.include {TABLE}
R1 1 0 1k
V1 1 0 1
.control
let sigma = vector(noise_points)
let final = vector(noise_points)
let single = vector(noise_points)
let index = 0
while index < noise_points
  set point = "$&index"
  let sigma[index] = sigma_d_{{$point}}
  let final[index] = delta_rms_final_{{$point}}
  let single[index] = delta_rms_single_{{$point}}
  let index = index + 1
end
echo repeats $&final_repeats points $&noise_points
let last = noise_points - 1
let last_sigma = sigma[last]
let last_final = final[last]
let last_single = single[last]
echo last $&last_sigma $&last_final $&last_single
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=60)
    read = read_table(TABLE.read_text())
    assert f"repeats {final_decisions.PRODUCT_REPEATS} points 31" in done.stdout
    last = next(line for line in done.stdout.splitlines() if line.startswith("last"))
    assert [float(word) for word in last.split()[1:]] == pytest.approx([read["sigma"][-1], read["final"][-1],
                                                                        read["single"][-1]], rel=1e-4)
