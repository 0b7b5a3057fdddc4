#!/usr/bin/env python3
"""power bench: supply power while converting a full-scale sine after calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_values  # noqa: E402
from whole_circuit import ROOT, expand, main, run  # noqa: E402


def power_mw(text, vdd):
    """Supply power in mW from the deck's average supply current; READY must stay high over the window."""
    values = read_values(text, ["isup", "ready_level"])
    if values["ready_level"] < vdd / 2:
        raise MeasureError("READY was low during the power window")
    if values["isup"] >= 0:
        raise MeasureError("the supply delivers no current")
    return -values["isup"] * vdd * 1e3


def figures():
    vdd = float(os.environ["SIGNOFF_VDD"])
    log, cpu, attempts = run("power", expand(ROOT / "benches" / "power.sp"))
    yield "power_mw", f"{power_mw(log, vdd):.4f}"
    yield "cpu_s", f"{cpu:.1f}"
    yield "attempts", attempts


if __name__ == "__main__":
    main("power", figures)
