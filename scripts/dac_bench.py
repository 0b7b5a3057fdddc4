#!/usr/bin/env python3
"""dac bench: calibrate the whole DAC in one range, then convert the major carries with and without corrections."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, carry_dnl, decide_margin, ratio_error, read_values, search_limits,  # noqa: E402
                     window_margin)
from stimulus import (CARRIES, CLOCK, DECISION_CLOCKS, EDGE, MSB_SEARCH_BITS, falling_edge_after,  # noqa: E402
                      pwl_bits, pwl_lines, ramp, ready_edge, ready_edges, sine_clock)
from whole_circuit import DAC_ATTEMPTS, final_repeats, main, preamble, run, top_text  # noqa: E402

# The supply and reference ramp up from zero before reset is released. An operating point at full supply
# needed source stepping, and the pivot order that Sparse chose there made every later factorisation slow.
SUPPLY_RAMP = 10e-9
RESET_RELEASE = falling_edge_after(20e-9)


def msb512_step(repeats):
    """Length of the MSB 512 step, both phases with their final decisions."""
    return 2 * (MSB_SEARCH_BITS + repeats) * DECISION_CLOCKS * CLOCK


def ready_time(repeats):
    """Edge on which READY must rise, for the build with repeats final decisions."""
    return ready_edge(RESET_RELEASE, ready_edges(repeats))


# After READY the clock slows down, because static DNL is a DC figure: each code is retimed once and held
# for one slow period, and its current is averaged over the last part of that period.
SLOW_PERIOD = 20e-9
SETTLE = 8e-9
WINDOW = 10e-9

# End points for the LSB, both codes of every major carry, and 31 to 32, where v crosses 64 and the trimmed
# dummy takes over from the LSB array
DUMMY_CARRY = 32
CODES = [0, 1023, DUMMY_CARRY - 1, DUMMY_CARRY] + [carry + step for carry in CARRIES for step in (-1, 0)]

# The bottom device of each LSB-array source is probed. The MSB array may be the extracted one, whose
# devices are renumbered, so the headroom of MSB 64 (XU0, a unit whose inner nets keep their names) is read
# from replicas of its source and cascode that controlled sources hold at its node voltages.
LSB_SOURCES = {name: f"xdut.xcore.xlsb.x{name}.xsrc1" for name in ("l0", "l1", "l2", "l3", "l4", "l5", "k0", "k1")}
MSB_SOURCE = "sg13_lv_nmos w=24u l=2.5u ng=16"
MSB_CASCODE = "sg13_lv_nmos w=32u l=0.3u ng=4"


def device(path, quantity):
    return f"@n.{path}.nsg13_lv_nmos[{quantity}]"


def unit_node(netlist_text, name):
    """Node of MSB 64 inside the array, as the schematic (xu0.src) or the extraction (xu0_src) names it."""
    extracted = f"xu0_{name}" in netlist_text
    return f"xdut.xcore.xmsb.xu0{'_' if extracted else '.'}{name}"


def replicas(netlist_text):
    """Replica source and cascode at the gate and terminal voltages of MSB 64, and their headroom probes."""
    src, com = unit_node(netlist_text, "src"), unit_node(netlist_text, "com")
    lines = [f"EREPS reps 0 {src} 0 1", f"XREPS reps xdut.xcore.vbn 0 0 {MSB_SOURCE}",
             f"EREPC repc 0 {com} 0 1", f"XREPC repc xdut.xcore.vbc reps 0 {MSB_CASCODE}"]
    return lines, [device("xreps", "vsat"), device("xrepc", "vsat")]


def schedule(slow_from):
    """(time the code is presented, code, bypass, time its output is retimed) for every window, calibrated first.

    A code presented at a falling edge is registered at the next rising edge, reaches the switch data one clock
    later and is retimed by the drivers half a clock after that. CAL_BYPASS passes a two-clock synchroniser,
    so it changes two periods ahead of the first raw code.
    """
    windows = []
    period = 0
    for bypass in (0, 1):
        if bypass:
            bypass_at = slow_from + 0.75 * SLOW_PERIOD + period * SLOW_PERIOD
            period += 2
        for code in CODES:
            presented = slow_from + 0.75 * SLOW_PERIOD + period * SLOW_PERIOD
            windows.append((presented, code, bypass, presented + 2 * SLOW_PERIOD))
            period += 1
    return windows, bypass_at


def deck(full_scale_ma, vdd, repeats):
    ready_at = ready_time(repeats)
    slow_from = ready_at + 0.75 * CLOCK
    windows, bypass_at = schedule(slow_from)
    stop = windows[-1][3] + SETTLE + WINDOW + 1e-9

    lines = preamble(f"* dac bench, {full_scale_ma} mA range") + [top_text(), ""]

    # supply, reference, clock and pins
    lines += [f"VSUP VDD 0 pwl({ramp(SUPPLY_RAMP, 'vdd')})",
              f"IREF VDD iref pwl({ramp(SUPPLY_RAMP, 50e-6)})", "RREF VDD iref 10meg",
              sine_clock("clk", slow_from=slow_from, slow_period=SLOW_PERIOD), "RCLK clk_s clk 50",
              f"VRST rst_s 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {{vdd}})", "RRST rst_s rst_n 1k",
              f"VRANGE range_s 0 {{vdd}}" if full_scale_ma >= 1 else "VRANGE range_s 0 0", "RRANGE range_s range 1k",
              f"VBYP byp_s 0 pwl(0 0 {bypass_at:.6g} 0 {bypass_at + EDGE:.6g} {{vdd}})", "RBYP byp_s bypass 1k"]
    for bit, words in enumerate(pwl_bits([(time, code) for time, code, _, _ in windows])):
        lines += pwl_lines(f"D{bit}", f"d{bit}", words)

    # line terminations
    lines += ["VMP VDD outp_r 0", "RLP outp_r outp 25", "CLP outp 0 1p",
              "VMN VDD outn_r 0", "RLN outn_r outn 25", "CLN outn 0 1p",
              "CRDY ready 0 5f", "CERR cal_err 0 5f"]
    lines += ["XDUT VDD 0 iref clk rst_n range bypass d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready cal_err outp outn unasteer", ""]

    replica_lines, margin_probes = replicas(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    lines += ["* headroom probes of MSB 64"] + replica_lines + [""]
    probes = margin_probes + [device(path, "ids") for path in LSB_SOURCES.values()]
    lines += [".save i(vmp) i(vmn) v(ready) v(outp) v(outn) v(xdut.decide) v(xdut.strobe) v(xdut.capture_clk)",
              ".save v(xdut.xcore.cala) v(xdut.xcore.calb) " + " ".join(probes),
              f".tran 1n {stop:.6g}", ".control", "run", "rusage all"]

    # one average a code window, once its output has settled
    for index, (_, code, bypass, retimed) in enumerate(windows):
        low, high = retimed + SETTLE, retimed + SETTLE + WINDOW
        for side in ("p", "n"):
            lines.append(f"meas tran i{side}_{index} avg i(vm{side}) from={low:.6g} to={high:.6g}")
    lines.append(f"meas tran t_ready when v(ready)={vdd / 2:.6g} rise=1")
    lines.append("let t_from = t_ready - " + f"{msb512_step(repeats):.6g}")
    for node in ("cala", "calb"):
        lines.append(f"meas tran {node}_min min v(xdut.xcore.{node}) from=$&t_from to=$&t_ready")
    full = next(index for index, (_, code, bypass, _) in enumerate(windows) if code == 1023 and not bypass)
    low, high = windows[full][3] + SETTLE, windows[full][3] + SETTLE + WINDOW
    lines += [f"meas tran out_level avg v(outn) from={low:.6g} to={high:.6g}",
              f"meas tran source_margin min {probes[0]} from={low:.6g} to={high:.6g}",
              f"meas tran cascode_margin min {probes[1]} from={low:.6g} to={high:.6g}"]
    for name, probe in zip(LSB_SOURCES, probes[2:]):
        lines.append(f"meas tran ids_{name} avg {probe} from={low:.6g} to={high:.6g}")
    lines += ["wrdata decide.txt v(xdut.decide) v(xdut.strobe) v(xdut.capture_clk)", ".endc", ".end"]
    return lines, windows, ready_at


def crossings(times, values, level):
    return [times[i] for i in range(1, len(values)) if values[i - 1] < level <= values[i]]


def read_wrdata(path):
    columns = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        numbers = [float(word) for word in words]
        if columns is None:
            columns = [[] for _ in numbers]
        for column, number in zip(columns, numbers):
            column.append(number)
    if not columns or len(columns) != 6:
        raise MeasureError(f"{path.name} does not hold DECIDE, STROBE and CLK")
    return columns[0], columns[1], columns[3], columns[5]


def corrections(text):
    match = re.search(r"unasteer_ctrl: corrections c1=(-?\d+) c2=(-?\d+) c3=(-?\d+) c4=(-?\d+) s=(\d+) err=([01]) "
                      r"offset=(-?\d+)", text)
    if not match:
        raise MeasureError("the controller printed no corrections, so calibration never ended")
    return [int(value) / 4 for value in match.groups()[:4]], int(match[5]), int(match[6]), int(match[7])


def figures():
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale_ma = float(os.environ["SIGNOFF_FULL_SCALE_MA"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    repeats = final_repeats()
    lines, windows, ready_at = deck(full_scale_ma, vdd, repeats)
    log, cpu, attempts = run("dac", lines, DAC_ATTEMPTS, repeats=repeats)

    names = [f"i{side}_{index}" for index in range(len(windows)) for side in ("p", "n")]
    names += ["t_ready", "cala_min", "calb_min", "out_level", "source_margin", "cascode_margin"]
    names += [f"ids_{name}" for name in LSB_SOURCES]
    values = read_values(log, names)
    calibrated, raw = {}, {}
    for index, (_, code, bypass, _) in enumerate(windows):
        (raw if bypass else calibrated)[code] = values[f"ip_{index}"] - values[f"in_{index}"]
    cal_steps, dnl_cal = carry_dnl(calibrated)
    raw_steps, dnl_raw = carry_dnl(raw)
    dummy_cal, _ = carry_dnl(calibrated, carries=(DUMMY_CARRY,))
    dummy_raw, _ = carry_dnl(raw, carries=(DUMMY_CARRY,))

    # one LSB of a single output, and the LSB array's own 32 carry
    lsb = (calibrated[1023] - calibrated[0]) / 1023 / 2
    lower = sum(values[f"ids_{name}"] for name in ("l0", "l1", "l2", "l3", "l4", "k0", "k1"))
    carry32 = (values["ids_l5"] - lower) / lsb - 0.25

    # READY must rise on the edge that the schedule expects, or the code windows miss their codes
    if abs(values["t_ready"] - ready_at) > CLOCK / 2:
        raise MeasureError(f"READY rose at {values['t_ready'] * 1e9:.2f} ns, not on the edge at {ready_at * 1e9:.2f} ns")

    correction, trim, cal_err, offset = corrections(log)
    limits = search_limits(log, MSB_SEARCH_BITS)
    margin_codes = window_margin(log)
    times, decide, strobe, capture = read_wrdata(folder / "decide.txt")
    margin = decide_margin(times, decide, crossings(times, strobe, vdd / 2), crossings(times, capture, vdd / 2), vdd,
                           capture_edge=1)

    yield "final_repeats", repeats
    yield "dnl_cal_lsb", f"{dnl_cal:.4f}"
    yield "dnl_raw_lsb", f"{dnl_raw:.4f}"
    for carry in cal_steps:
        yield f"dnl_cal_{carry}", f"{cal_steps[carry]:.4f}"
        yield f"dnl_raw_{carry}", f"{raw_steps[carry]:.4f}"
    for index, value in enumerate(correction, 1):
        yield f"c_{index}", f"{value:.2f}"
    yield "dummy_trim", trim
    yield "dummy_dnl_lsb", f"{dummy_cal[DUMMY_CARRY]:.4f}"
    yield "dummy_dnl_raw_lsb", f"{dummy_raw[DUMMY_CARRY]:.4f}"
    yield "offset_steps", offset
    yield "cal_err", cal_err
    yield "g_pct", f"{ratio_error(correction):.3f}"
    yield "search_limits", limits
    yield "window_margin", margin_codes
    yield "carry32_lsb", f"{carry32:.4f}"
    yield "source_margin_v", f"{values['source_margin']:.4f}"
    yield "cascode_margin_v", f"{values['cascode_margin']:.4f}"
    yield "cala_drop_v", f"{values['out_level'] - values['cala_min']:.4f}"
    yield "calb_drop_v", f"{values['out_level'] - values['calb_min']:.4f}"
    yield "decide_margin_ns", f"{margin * 1e9:.3f}"
    yield "ready_us", f"{values['t_ready'] * 1e6:.4f}"
    yield "cpu_s", f"{cpu:.1f}"
    yield "attempts", attempts
    yield "cpu_per_us", f"{cpu / (windows[-1][3] * 1e6):.1f}"


if __name__ == "__main__":
    main("dac", figures)
