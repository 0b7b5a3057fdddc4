#!/usr/bin/env python3
"""dac bench: calibrate the whole DAC in one range, then convert the major carries with and without corrections."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, carry_dnl, decide_margin, ratio_error, read_values  # noqa: E402
from stimulus import CLOCK, EDGE, calibration_time, carry_codes, pwl_bits, pwl_lines  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HOLD = 3 * CLOCK
RESET_RELEASE = 20e-9
MSB512_STEP = 16 * 10 * CLOCK

# Devices probed inside the arrays: a unit of MSB 512, and the bottom device of each LSB-array source.
UNIT = "xdut.xcore.xmsb.xu7"
LSB_SOURCES = {name: f"xdut.xcore.xlsb.x{name}.xsrc1" for name in ("l0", "l1", "l2", "l3", "l4", "l5", "k0", "k1")}


def device(path, quantity):
    return f"@n.{path}.nsg13_lv_nmos[{quantity}]"


def top_text(vvp_link):
    text = "\n".join((ROOT / "analog" / name).read_text() for name in ("unasteer_core.spice", "unasteer.spice"))
    return text.replace("$ROOT/build/ctrl/unasteer_ctrl.vvp", vvp_link)


def schedule(start):
    """(time, code, bypass) for every code window, calibrated codes first.

    CAL_BYPASS passes a synchroniser, so it changes two windows ahead of the first raw code.
    """
    windows = []
    time = start
    for bypass in (0, 1):
        if bypass:
            bypass_at = time
            time += 2 * HOLD
        for code in carry_codes():
            windows.append((time, code, bypass))
            time += HOLD
    return windows, bypass_at, time


def deck(full_scale_ma, vdd, header, netlist):
    ready_by = RESET_RELEASE + calibration_time()
    start = (math.ceil((ready_by - CLOCK / 2) / CLOCK) + 0.5) * CLOCK
    windows, bypass_at, end = schedule(start)
    stop = end + 2 * CLOCK + 5e-9

    lines = [f"* dac bench, {full_scale_ma} mA range",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"',
             top_text("./ctrl.vvp"), ""]

    # supply, reference, clock and pins
    lines += ["VSUP VDD 0 {vdd}",
              "IREF VDD iref 50u", "RREF VDD iref 10meg",
              f"VCLK clk_s 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {CLOCK / 2 - EDGE:.6g} {CLOCK:.6g})", "RCLK clk_s clk 50",
              f"VRST rst_s 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {{vdd}})", "RRST rst_s rst_n 1k",
              f"VRANGE range_s 0 {{vdd}}" if full_scale_ma >= 1 else "VRANGE range_s 0 0", "RRANGE range_s range 1k",
              f"VBYP byp_s 0 pwl(0 0 {bypass_at:.6g} 0 {bypass_at + EDGE:.6g} {{vdd}})", "RBYP byp_s bypass 1k"]
    for bit, words in enumerate(pwl_bits([(time, code) for time, code, _ in windows])):
        lines += pwl_lines(f"D{bit}", f"d{bit}", words)

    # line terminations
    lines += ["VMP VDD outp_r 0", "RLP outp_r outp 25", "CLP outp 0 1p",
              "VMN VDD outn_r 0", "RLN outn_r outn 25", "CLN outn 0 1p",
              "CRDY ready 0 5f", "CERR cal_err 0 5f"]
    lines += ["XDUT VDD 0 iref clk rst_n range bypass d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready cal_err outp outn unasteer", ""]

    probes = [device(f"{UNIT}.xsrc", "vsat"), device(f"{UNIT}.xcas", "vsat")] + [device(path, "ids") for path in LSB_SOURCES.values()]
    lines += [".save i(vmp) i(vmn) v(ready) v(outp) v(outn) v(clk) v(xdut.decide) v(xdut.strobe)",
              ".save v(xdut.xcore.cala) v(xdut.xcore.calb) " + " ".join(probes),
              f".tran 1n {stop:.6g}", ".control", "run"]

    # one average a code window, over its last two clocks
    for index, (time, code, bypass) in enumerate(windows):
        low, high = time + HOLD + 0.2e-9, time + HOLD + 2 * CLOCK - 0.5e-9
        for side in ("p", "n"):
            lines.append(f"meas tran i{side}_{index} avg i(vm{side}) from={low:.6g} to={high:.6g}")
    lines.append(f"meas tran t_ready when v(ready)={vdd / 2:.6g} rise=1")
    lines.append("let t_from = t_ready - " + f"{MSB512_STEP:.6g}")
    for node in ("cala", "calb"):
        lines.append(f"meas tran {node}_min min v(xdut.xcore.{node}) from=$&t_from to=$&t_ready")
    full = next(index for index, (_, code, bypass) in enumerate(windows) if code == 1023 and not bypass)
    low, high = windows[full][0] + HOLD + 0.2e-9, windows[full][0] + HOLD + 2 * CLOCK - 0.5e-9
    lines += [f"meas tran out_level avg v(outn) from={low:.6g} to={high:.6g}",
              f"meas tran source_margin min {probes[0]} from={low:.6g} to={high:.6g}",
              f"meas tran cascode_margin min {probes[1]} from={low:.6g} to={high:.6g}"]
    for name, probe in zip(LSB_SOURCES, probes[2:]):
        lines.append(f"meas tran ids_{name} avg {probe} from={low:.6g} to={high:.6g}")
    lines += ["wrdata decide.txt v(xdut.decide) v(xdut.strobe) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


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
    match = re.search(r"unasteer_ctrl: corrections c1=(-?\d+) c2=(-?\d+) c3=(-?\d+) c4=(-?\d+) s=(\d+)", text)
    if not match:
        raise MeasureError("the controller printed no corrections, so calibration never ended")
    return [int(value) / 4 for value in match.groups()[:4]], int(match[5])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale_ma = float(os.environ["SIGNOFF_FULL_SCALE_MA"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = ROOT / "build" / "ctrl" / "unasteer_ctrl.vvp"
    if not vvp.exists():
        sys.exit(f"dac bench: {vvp} is missing; run make first")
    link = folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    text, windows = deck(full_scale_ma, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "dac.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "dac.log").write_text(log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if run.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        sys.exit(f"dac bench: ngspice failed, see {folder / 'dac.log'}")

    names = [f"i{side}_{index}" for index in range(len(windows)) for side in ("p", "n")]
    names += ["t_ready", "cala_min", "calb_min", "out_level", "source_margin", "cascode_margin"]
    names += [f"ids_{name}" for name in LSB_SOURCES]
    values = read_values(log, names)
    calibrated, raw = {}, {}
    for index, (_, code, bypass) in enumerate(windows):
        (raw if bypass else calibrated)[code] = values[f"ip_{index}"] - values[f"in_{index}"]
    cal_steps, dnl_cal = carry_dnl(calibrated)
    raw_steps, dnl_raw = carry_dnl(raw)

    # one LSB of a single output, and the LSB array's own 32 carry
    lsb = (calibrated[1023] - calibrated[0]) / 1023 / 2
    lower = sum(values[f"ids_{name}"] for name in ("l0", "l1", "l2", "l3", "l4", "k0", "k1"))
    carry32 = (values["ids_l5"] - lower) / lsb - 0.25

    correction, trim = corrections(log)
    times, decide, strobe, clock = read_wrdata(folder / "decide.txt")
    margin = decide_margin(times, decide, crossings(times, strobe, vdd / 2), crossings(times, clock, vdd / 2), vdd)

    print(f"dnl_cal_lsb = {dnl_cal:.4f}")
    print(f"dnl_raw_lsb = {dnl_raw:.4f}")
    for carry in cal_steps:
        print(f"dnl_cal_{carry} = {cal_steps[carry]:.4f}")
        print(f"dnl_raw_{carry} = {raw_steps[carry]:.4f}")
    for index, value in enumerate(correction, 1):
        print(f"c_{index} = {value:.2f}")
    print(f"dummy_trim = {trim}")
    print(f"g_pct = {ratio_error(correction):.3f}")
    print(f"carry32_lsb = {carry32:.4f}")
    print(f"source_margin_v = {values['source_margin']:.4f}")
    print(f"cascode_margin_v = {values['cascode_margin']:.4f}")
    print(f"cala_drop_v = {values['out_level'] - values['cala_min']:.4f}")
    print(f"calb_drop_v = {values['out_level'] - values['calb_min']:.4f}")
    print(f"decide_margin_ns = {margin * 1e9:.3f}")
    print(f"ready_us = {values['t_ready'] * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_us = {cpu / (windows[-1][0] * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"dac bench: {error}")
