import re
import shutil
import subprocess
from pathlib import Path

import pytest

import stimulus
import whole_circuit
from measure import window_margin

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/unasteer_sync.sv", "rtl/unasteer_clock_gate.sv", "rtl/unasteer_adder.sv", "rtl/unasteer_ctrl.sv",
       "rtl/unasteer_ctrl_cosim.sv"]

# The d_cosim wrapper on its own pins, with a comparator whose balance lies between trial codes BALANCE and
# BALANCE + 1 of the MSB steps. Reset is released at a falling edge, and the rising edges are counted from the
# next one.
PROBE = """`timescale 1ns / 1ps
module ready_probe #(
  parameter int REPEATS = 0,
  parameter int BALANCE = 128
);
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg decide = 1'b0;
  wire [51:32] out_high;
  wire [31:0] out_low;
  wire [51:0] out_vec = {out_high, out_low};
  wire [7:0] trial = {out_vec[27], out_vec[25], out_vec[23], out_vec[21], out_vec[19], out_vec[17], out_vec[15],
                      out_vec[13]};
  integer edges = 0;

  unasteer_ctrl_cosim #(.FINAL_REPEATS(REPEATS)) dut (
    .in_vec ({clk, rst_n, 1'b1, 1'b0, 10'd0, decide}),
    .out_high,
    .out_low
  );

  always #2.5 clk = !clk;

  always @(posedge out_vec[38])
    decide <= trial > BALANCE;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    while (out_vec[44] !== 1'b1 && edges < 5000) begin
      @(posedge clk);
      #1;
      edges = edges + 1;
    end
    $display("ready_edges = %0d", edges);
    $finish;
  end
endmodule
"""


def run_probe(tmp_path, repeats, balance=128):
    probe = tmp_path / "ready_probe.sv"
    probe.write_text(PROBE)
    build = tmp_path / f"probe_{repeats}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ready_probe", "-P", f"ready_probe.REPEATS={repeats}",
                    "-P", f"ready_probe.BALANCE={balance}", "-o", str(build), *RTL, str(probe)], cwd=ROOT,
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(build)], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=120)
    return done.stdout


@pytest.mark.parametrize("repeats", [stimulus.FINAL_REPEATS, stimulus.PRODUCT_REPEATS])
def test_ready_edge_follows_the_controller(tmp_path, repeats):
    log = run_probe(tmp_path, repeats)
    assert int(re.search(r"ready_edges = (\d+)", log)[1]) == stimulus.ready_edges(repeats)

    # Every MSB phase balances at code 128, which is t0 = 64 in its window of 128 codes. The walk then
    # visits 64 and 65, so the margin is 62, against 63 for the search result alone.
    finals = re.findall(r"final step=\d phase=[ab] result=(\d+) sum=(\d+) mean=(\S+) least=(\d+) "
                        r"largest=(\d+) of (\d+)", log)
    if repeats:
        assert finals == [("64", str(64 * repeats + repeats // 2), "64.5000", "64", "65", str(repeats))] * 8
        assert window_margin(log) == 62
    else:
        assert finals == []
        assert window_margin(log) == 63


def test_schedule_arithmetic():
    assert stimulus.ready_edges(0) == stimulus.READY_EDGES == 1223
    assert stimulus.ready_edges(16) == 2503
    assert stimulus.ready_edges(32) == 3783
    assert stimulus.decisions(16) - stimulus.decisions(0) == 128
    assert stimulus.decisions(32) - stimulus.decisions(0) == 256
    from dac_bench import msb512_step, ready_time

    assert ready_time(16) - ready_time(0) == pytest.approx(1280 * stimulus.CLOCK)
    assert ready_time(32) - ready_time(0) == pytest.approx(2560 * stimulus.CLOCK)
    assert msb512_step(16) == pytest.approx(2 * 23 * 10 * stimulus.CLOCK)
    assert msb512_step(32) == pytest.approx(2 * 39 * 10 * stimulus.CLOCK)


def test_repeats_come_from_the_environment():
    assert whole_circuit.final_repeats({}) == 0
    assert whole_circuit.final_repeats({"UNASTEER_FINAL_REPEATS": " "}) == 0
    assert whole_circuit.final_repeats({"UNASTEER_FINAL_REPEATS": "32"}) == 32
    assert whole_circuit.final_repeats({"UNASTEER_FINAL_REPEATS": "0"}) == 0
    for text in ("12", "16", "x", "32.0", "-32"):
        with pytest.raises(whole_circuit.BenchError):
            whole_circuit.final_repeats({"UNASTEER_FINAL_REPEATS": text})
    assert whole_circuit.controller_build(32) == whole_circuit.PRODUCT_VVP
    assert whole_circuit.controller_build(0) == whole_circuit.VVP


def test_run_refuses_a_deck_scheduled_for_another_count(monkeypatch, tmp_path):
    product = tmp_path / "product.vvp"
    product.write_text("")
    monkeypatch.setattr(whole_circuit, "PRODUCT_VVP", product)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(whole_circuit, "ngspice", lambda deck, log_path: (log_path.write_text("x = 1"), (0, 1.0))[1])
    lines = ["* title", whole_circuit.OPTIONS, ".end"]

    monkeypatch.setenv("UNASTEER_FINAL_REPEATS", str(stimulus.PRODUCT_REPEATS))
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run("convert", lines)
    assert not (tmp_path / "convert.1.sp").exists()
    whole_circuit.run("dac", lines, repeats=stimulus.PRODUCT_REPEATS)
    assert (tmp_path / "ctrl.vvp").resolve() == product.resolve()

    monkeypatch.delenv("UNASTEER_FINAL_REPEATS")
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run("dac", lines, repeats=stimulus.PRODUCT_REPEATS)


def test_walk_to_the_window_end_shows_no_margin(tmp_path):
    # The first window spans codes 64 to 191. A balance at 190 ends the search at 126, one code inside, and
    # the walk then visits 127 at the window end. The later windows are centred on the balance.
    assert window_margin(run_probe(tmp_path, 0, 190)) == 1
    log = run_probe(tmp_path, stimulus.PRODUCT_REPEATS, 190)
    assert window_margin(log) == 0
    count = stimulus.PRODUCT_REPEATS
    assert f"final step=1 phase=a result=126 sum={126 * count + count // 2} mean=126.5000 least=126 largest=127 of {count}" in log

    # At 191 the search ends on the window end, and every final decision keeps there
    log = run_probe(tmp_path, stimulus.PRODUCT_REPEATS, 191)
    assert window_margin(log) == 0
    assert f"final step=1 phase=a result=127 sum={127 * count} mean=127.0000 least=127 largest=127 of {count}" in log
