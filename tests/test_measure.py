import math

import pytest

from measure import (MeasureError, carry_dnl, decide_margin, endpoint_lsb, ratio_error, read_values, search_limits,
                     settle_time, window_margin, wrong_codes)

LSB = 1.953e-6


def ideal(errors=None):
    """Currents of an ideal DAC, with extra LSB added from the given codes upwards."""
    currents = {code: code * LSB for code in range(1024)}
    for start, extra in (errors or {}).items():
        for code in range(start, 1024):
            currents[code] += extra * LSB
    return currents


def test_read_values():
    text = "junk\ndnl = 1.5e-01\n x_y = -2\nbad = nan\n"
    values = read_values(text, ["dnl", "x_y"])
    assert values["dnl"] == pytest.approx(0.15)
    assert values["x_y"] == -2
    with pytest.raises(MeasureError):
        read_values(text, ["bad"])
    with pytest.raises(MeasureError):
        read_values(text, ["missing"])


def test_ideal_dac_has_no_dnl():
    steps, worst = carry_dnl(ideal())
    assert worst == pytest.approx(0, abs=1e-9)
    assert set(steps) == {64, 128, 256, 512}


def test_carry_error_known_answer():
    # A 0.3 LSB step added at 512 stretches the end points by 0.3 LSB too.
    steps, worst = carry_dnl(ideal({512: 0.3}))
    lsb = (1023 + 0.3) / 1023
    assert steps[512] == pytest.approx((1.3 / lsb) - 1, rel=1e-6)
    assert worst == pytest.approx(steps[512])
    assert worst == pytest.approx(0.2997, abs=1e-3)


def test_carry_error_sign():
    steps, worst = carry_dnl(ideal({256: -0.4}))
    assert steps[256] < -0.39
    assert worst > 0.39


def test_worst_of_two_in_both_orders():
    one = carry_dnl(ideal({64: 0.2, 512: -0.45}))[1]
    two = carry_dnl(ideal({64: -0.45, 512: 0.2}))[1]
    assert one == pytest.approx(two, rel=1e-3)
    assert one == pytest.approx(0.45, abs=0.01)


def test_missing_and_garbled_codes_fail():
    currents = ideal()
    del currents[511]
    with pytest.raises(MeasureError):
        carry_dnl(currents)
    currents = ideal()
    currents[128] = math.nan
    with pytest.raises(MeasureError):
        carry_dnl(currents)


def test_falling_output_fails():
    currents = {code: -value for code, value in ideal().items()}
    with pytest.raises(MeasureError):
        endpoint_lsb(currents)


def test_wrong_codes():
    currents = ideal({300: 1.5})
    samples = [(code, currents[code], True) for code in (0, 100, 299, 300, 700, 1023)]
    # 1.5 LSB over 1023 codes tilts the line, so 300 and 700 are about 1.06 and 0.47 LSB off it.
    assert wrong_codes(samples) == 1
    clean = [(code, ideal()[code], True) for code in (0, 5, 1023)]
    assert wrong_codes(clean) == 0
    assert wrong_codes([(0, 0.0, True), (5, 5 * LSB, False), (1023, 1023 * LSB, True)]) == 1
    with pytest.raises(MeasureError):
        wrong_codes([(5, 5 * LSB, True), (1023, 1023 * LSB, True)])
    with pytest.raises(MeasureError):
        wrong_codes([(0, 0.0, True), (1023, math.nan, True)])


def test_wrong_codes_catches_a_doubled_lsb():
    samples = [(code, 2 * code * LSB if code not in (0, 1023) else code * LSB, True) for code in (0, 10, 1023)]
    assert wrong_codes(samples) == 1


def test_settle_time():
    times = [i * 0.1 for i in range(101)]
    values = [1.0 if t < 1.0 else (0.0 if t >= 3.0 else 0.5) for t in times]
    assert settle_time(times, values, 1.0, 0.1) == pytest.approx(1.9, abs=1e-9)
    assert settle_time(times, values, 1.0, 0.6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        settle_time(times, values[:-1], 1.0, 0.1)
    with pytest.raises(MeasureError):
        settle_time(times, values, 1.0, 0.0)


def test_decide_margin():
    times = [i * 1e-9 for i in range(120)]
    clock = [2e-9 + 5e-9 * k for k in range(24)]
    decide = [0.0] * 10 + [1.2] * 110
    # strobe at 0: the capture is the fifth clock edge after it (22 ns), not the first (2 ns); DECIDE settles at 10 ns
    assert decide_margin(times, decide, [0.0], clock, 1.2) == pytest.approx(12e-9)
    # a DECIDE that stays at mid-rail gives a negative margin
    assert decide_margin(times, [0.6] * 120, [0.0], clock, 1.2) < 0
    # the worst of two decisions, in both orders
    late = [0.0] * 20 + [1.2] * 10
    early = [1.2] * 30
    first = decide_margin(times, late + early + [1.2] * 60, [0.0, 30e-9], clock, 1.2)
    second = decide_margin(times, early + late + [1.2] * 60, [0.0, 30e-9], clock, 1.2)
    assert first == pytest.approx(2e-9)
    assert second == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        decide_margin(times, decide, [], clock, 1.2)
    with pytest.raises(MeasureError):
        decide_margin(times, decide, [100e-9], clock, 1.2)


def test_ratio_error():
    g = 0.01
    assert ratio_error([-64 * g, -128 * g, -256 * g, -512 * g]) == pytest.approx(1.0)
    assert ratio_error([64 * g, 128 * g, 256 * g, 512 * g]) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        ratio_error([0.1, 0.2])


def test_convert_count_from_a_log():
    from convert_bench import count
    from make_benches import CONVERT_SEEDS
    from stimulus import convert_codes

    seed = CONVERT_SEEDS[1]
    target = min(code for code in convert_codes(seed) if 100 < code < 900)

    def log(error_code, error):
        lines = ["supply = 1.2"]
        for index, code in enumerate(convert_codes(seed)):
            current = code * LSB + (error if code == error_code else 0)
            lines += [f"ip_{index} = {current:.9e}", f"in_{index} = 0", f"rdy_{index} = 1.2"]
        return "\n".join(lines)

    assert count(log(target, 0), seed) == 0
    assert count(log(target, 3 * LSB), seed) == 1
    assert count(log(target, -3 * LSB), seed) == 1
    assert count(log(target, 0.5 * LSB), seed) == 0
    # a code sampled while READY was low counts as wrong
    assert count(log(target, 0).replace("rdy_3 = 1.2", "rdy_3 = 0.1"), seed) == 1
    with pytest.raises(MeasureError):
        count(log(target, 0).replace("rdy_3 = 1.2", "rdy_3 = nan"), seed)
    with pytest.raises(MeasureError):
        count(log(target, 0).replace("supply = 1.2", ""), seed)


def test_committed_stimulus_is_current():
    from pathlib import Path

    import comparator_stimulus
    import make_benches

    root = Path(__file__).resolve().parents[1]
    for name, lines in (("convert_2ma", make_benches.convert("2ma")), ("convert_05ma", make_benches.convert("05ma")),
                        ("power", make_benches.power()), ("comparator", comparator_stimulus.stimulus())):
        assert (root / "benches" / f"{name}_stimulus.inc").read_text() == "\n".join(lines) + "\n"


def test_decks_run_past_their_stimulus():
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    for name in ("convert_2ma", "convert_05ma", "power"):
        stimulus = (root / "benches" / f"{name}_stimulus.inc").read_text().splitlines()
        stop = float(next(line for line in stimulus if line.startswith("* stop time")).split()[-1])
        deck = (root / "benches" / f"{name}.sp").read_text().splitlines()
        tran = next(line for line in deck if line.startswith(".tran")).split()[2]
        assert tran.endswith("u")
        assert stop < float(tran[:-1]) * 1e-6 < stop + 50e-9, name


def search_log(results):
    return "\n".join(f"unasteer_ctrl: search step={step} phase={phase} result={result}"
                     for step, phase, result in results)


def test_search_limits():
    inside = [(5, "a", 70), (5, "b", 50), (0, "a", 7), (0, "b", 9)] + [(step, phase, 60) for step in (1, 2, 3, 4)
                                                                       for phase in "ab"]
    assert search_limits(search_log(inside), 7) == 0
    railed = [(5, "a", 127), (5, "b", 64), (0, "a", 15), (0, "b", 0)] + [
        (step, phase, 127 if step == 4 else 1) for step in (1, 2, 3, 4) for phase in "ab"]
    assert search_limits(search_log(railed), 7) == 5
    # 127 is the top of a 7-bit search but not of an 8-bit one, and the offset step always has 7 bits
    assert search_limits(search_log(railed), 8) == 3


def test_search_limits_fail_on_bad_logs():
    whole = [(5, "a", 70), (5, "b", 50), (0, "a", 7), (0, "b", 9)] + [(1, "a", 60)] * 8
    assert search_limits(search_log(whole), 7) == 0
    with pytest.raises(MeasureError):
        search_limits("no searches here", 7)
    with pytest.raises(MeasureError):
        search_limits(search_log([(0, "a", 7)]), 7)
    with pytest.raises(MeasureError):
        search_limits(search_log([(5, "a", 70), (5, "b", 50), (0, "a", 16), (0, "b", 9)] + [(1, "a", 60)] * 8), 7)
    with pytest.raises(MeasureError):
        search_limits(search_log([(5, "a", 128), (5, "b", 50), (0, "a", 7), (0, "b", 9)] + [(1, "a", 60)] * 8), 7)
    with pytest.raises(MeasureError):
        search_limits(search_log([(6, "a", 70), (5, "b", 50), (0, "a", 7), (0, "b", 9)] + [(1, "a", 60)] * 8), 7)


def test_ready_edge_matches_the_controller():
    from stimulus import CLOCK, READY_EDGES, ready_edge, rising_edge

    # the controller testbench sees READY 1223 edges after a release between two edges
    assert READY_EDGES == 1223
    release = rising_edge(3) + CLOCK / 2
    assert ready_edge(release) == pytest.approx(rising_edge(3 + 1223))
    assert ready_edge(release + CLOCK) == pytest.approx(rising_edge(4 + 1223))


def window_log(margins):
    phases = [(step, phase) for step in (1, 2, 3, 4) for phase in "ab"]
    lines = [f"unasteer_ctrl: search step=0 phase=a result=7"]
    for index, margin in enumerate(margins):
        step, phase = phases[index % 8]
        lines += [f"unasteer_ctrl: search step={step} phase={phase} result={63 - margin}",
                  f"unasteer_ctrl: window step={step} phase={phase} margin={margin}"]
    return "\n".join(lines)


def test_window_margin():
    assert window_margin(window_log([40, 33, 12, 50, 61, 7, 30, 30])) == 7
    # the least margin wherever it sits, and over two calibrations
    assert window_margin(window_log([3, 40, 40, 40, 40, 40, 40, 40])) == 3
    assert window_margin(window_log([40, 40, 40, 40, 40, 40, 40, 3])) == 3
    assert window_margin(window_log([20] * 8 + [5] + [20] * 7)) == 5
    assert window_margin(window_log([5] + [20] * 15)) == 5
    assert window_margin(window_log([0] + [20] * 7)) == 0


def test_window_margin_fails_on_bad_logs():
    with pytest.raises(MeasureError):
        window_margin("no windows here")
    with pytest.raises(MeasureError):
        window_margin(window_log([20] * 7))
    with pytest.raises(MeasureError):
        window_margin(window_log([20] * 8).replace("margin=20", "margin=x", 1))
    with pytest.raises(MeasureError):
        window_margin(window_log([20] * 8).replace("margin=20", "margin=-3", 1))
    with pytest.raises(MeasureError):
        window_margin(window_log([20] * 8).replace("window step=3", "window step=2", 1))
    with pytest.raises(MeasureError):
        window_margin(window_log([20] * 8).replace("phase=b margin", "phase=a margin", 1))


def test_power_from_a_log():
    from power_bench import power_mw

    assert power_mw("isup = -2.5e-3\nready_level = 1.2", 1.2) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        power_mw("isup = -2.5e-3\nready_level = 0.1", 1.2)
    with pytest.raises(MeasureError):
        power_mw("isup = 2.5e-3\nready_level = 1.2", 1.2)
    with pytest.raises(MeasureError):
        power_mw("ready_level = 1.2", 1.2)


def fake_ngspice(monkeypatch, tmp_path, logs):
    """Stand in for ngspice with logs given in order, one a call, 1.5 s each; returns the decks it was given."""
    import whole_circuit

    vvp = tmp_path / "build" / "ctrl.vvp"
    vvp.parent.mkdir(exist_ok=True)
    vvp.write_text("")
    monkeypatch.setattr(whole_circuit, "VVP", vvp)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(whole_circuit.REPEATS_VARIABLE, raising=False)
    decks = []

    def ngspice(deck, log_path):
        decks.append(deck.read_text())
        log_path.write_text(logs[len(decks) - 1])
        return 0, 1.5

    monkeypatch.setattr(whole_circuit, "ngspice", ngspice)
    return decks


def test_run_retries_a_failed_time_step(monkeypatch, tmp_path):
    import whole_circuit

    decks = fake_ngspice(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 5e-06", "x = 1"])
    log, cpu, attempts = whole_circuit.run("bench", ["* title", whole_circuit.OPTIONS, ".end"])
    assert attempts == 2
    assert cpu == pytest.approx(3.0)
    assert log == "x = 1"
    assert whole_circuit.RETRY_OPTIONS in decks[0] and whole_circuit.OPTIONS in decks[1]


def test_run_fails_on_other_errors_and_on_a_second_failure(monkeypatch, tmp_path):
    import whole_circuit

    decks = fake_ngspice(monkeypatch, tmp_path, ["Error: no such vector v(x)"])
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run("bench", ["* title", whole_circuit.OPTIONS, ".end"])
    assert len(decks) == 1
    decks = fake_ngspice(monkeypatch, tmp_path, ["Timestep too small"] * 3)
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run("bench", ["* title", whole_circuit.OPTIONS, ".end"])
    assert len(decks) == 3
    assert whole_circuit.WIDE_OPTIONS in decks[2]


def test_run_takes_the_attempts_in_the_order_given(monkeypatch, tmp_path):
    import whole_circuit

    decks = fake_ngspice(monkeypatch, tmp_path, ["Timestep too small", "x = 1"])
    _, _, attempts = whole_circuit.run("bench", ["* title", whole_circuit.OPTIONS, ".end"], whole_circuit.TIGHT_FIRST)
    assert attempts == 2
    assert whole_circuit.RETRY_OPTIONS in decks[0] and whole_circuit.OPTIONS in decks[1]
    assert whole_circuit.OPTIONS not in decks[0]
    decks = fake_ngspice(monkeypatch, tmp_path, ["Timestep too small"] * 2 + ["x = 1"])
    _, _, attempts = whole_circuit.run("bench", ["* title", whole_circuit.OPTIONS, ".end"], whole_circuit.TIGHT_FIRST)
    assert attempts == 3
    assert "reltol=1e-4" in decks[2]


def test_runs_side_by_side_keep_their_order_and_fail_after_both(monkeypatch, tmp_path):
    import whole_circuit

    fake_ngspice(monkeypatch, tmp_path, [])
    seen = []

    def ngspice(deck, log_path):
        name = deck.read_text().splitlines()[0][2:]
        seen.append(name)
        log_path.write_text("Error: two failed" if name == "two" and fail else f"{name} = 1")
        return 0, 1.0

    monkeypatch.setattr(whole_circuit, "ngspice", ngspice)
    jobs = [(name, [f"* {name}", whole_circuit.OPTIONS, ".end"]) for name in ("one", "two", "three")]
    fail = False
    results = whole_circuit.run_side_by_side(jobs)
    assert [log for log, _, _ in results] == ["one = 1", "two = 1", "three = 1"]
    fail, seen = True, []
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run_side_by_side(jobs)
    assert sorted(seen) == ["one", "three", "two"]


def test_ngspice_exit_code_and_log(monkeypatch, tmp_path):
    import os

    import whole_circuit

    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho \"deck $2\"\nexit 3\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "x.sp"
    deck.write_text("* x\n")
    code, cpu = whole_circuit.ngspice(deck, tmp_path / "x.log")
    assert code == 3
    assert cpu >= 0
    assert (tmp_path / "x.log").read_text() == "deck x.sp\n"


def test_run_fails_without_an_options_line(monkeypatch, tmp_path):
    import whole_circuit

    decks = fake_ngspice(monkeypatch, tmp_path, ["x = 1"])
    with pytest.raises(whole_circuit.BenchError):
        whole_circuit.run("bench", ["* title", ".end"])
    assert decks == []


def test_corrections_line():
    from dac_bench import corrections

    line = "unasteer_ctrl: corrections c1=-6 c2=12 c3=0 c4=-33 s=7 err=1 offset=-19"
    assert corrections("noise\n" + line) == ([-1.5, 3.0, 0.0, -8.25], 7, 1, -19)
    with pytest.raises(MeasureError):
        corrections("unasteer_ctrl: corrections c1=-6 c2=12 c3=0 c4=-33 s=7 err=1")
    with pytest.raises(MeasureError):
        corrections("unasteer_ctrl: corrections c1=-6 c2=12 c3=x c4=-33 s=7 err=1 offset=2")


def test_unit_node_follows_the_netlist():
    from dac_bench import replicas, unit_node

    assert unit_node("XM3 xu0_src VBN VSS VSS sg13_lv_nmos", "src") == "xdut.xcore.xmsb.xu0_src"
    assert unit_node(".subckt unasteer_msb_unit OUTP OUTN", "src") == "xdut.xcore.xmsb.xu0.src"
    lines, probes = replicas("xu0_com xu0_src")
    assert "EREPC repc 0 xdut.xcore.xmsb.xu0_com 0 1" in lines
    assert probes == ["@n.xreps.nsg13_lv_nmos[vsat]", "@n.xrepc.nsg13_lv_nmos[vsat]"]


def test_ramp_points():
    from stimulus import ramp

    assert ramp(10e-9, 50e-6, 2) == "0 0 5e-09 2.5e-05 1e-08 5e-05"
    assert ramp(10e-9, "vdd", 2) == "0 {vdd*0} 5e-09 {vdd*0.5} 1e-08 {vdd*1}"
    with pytest.raises(ValueError):
        ramp(10e-9, "vdd", 0)
    with pytest.raises(ValueError):
        ramp(0, "vdd")
