#!/usr/bin/env python3
"""convert bench: reset, calibrate and convert in both ranges, and count the codes off the end-point line."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from make_benches import CONVERT_SEEDS  # noqa: E402
from measure import read_values, wrong_codes  # noqa: E402
from stimulus import convert_codes  # noqa: E402
from whole_circuit import ROOT, TIGHT_FIRST, expand, main, run  # noqa: E402


def count(text):
    """(wrong codes in the 2 mA range, in the 0.5 mA range) from the log of the convert deck."""
    ranges = [convert_codes(seed) for seed in CONVERT_SEEDS]
    total = sum(map(len, ranges))
    names = [f"{kind}_{index}" for index in range(total) for kind in ("ip", "in", "rdy")] + ["supply"]
    values = read_values(text, names)
    half = values["supply"] / 2
    counts, index = [], 0
    for codes in ranges:
        samples = []
        for code in codes:
            current = values[f"ip_{index}"] - values[f"in_{index}"]
            samples.append((code, current, values[f"rdy_{index}"] > half))
            index += 1
        counts.append(wrong_codes(samples))
    return counts


def figures():
    log, cpu, attempts = run("convert", expand(ROOT / "benches" / "convert.sp"), TIGHT_FIRST)
    high, low = count(log)
    yield "wrong_codes", high + low
    yield "wrong_codes_2ma", high
    yield "wrong_codes_05ma", low
    yield "cpu_s", f"{cpu:.1f}"
    yield "attempts", attempts


if __name__ == "__main__":
    main("convert", figures)
