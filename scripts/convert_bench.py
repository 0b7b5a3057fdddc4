#!/usr/bin/env python3
"""convert bench: reset, calibrate and convert in both ranges, and count the codes off the end-point line.

The 2 mA part and the 0.5 mA part (RANGE switched before the first decision) run side by side, one ngspice
each, and each part takes up to three attempts of its own.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from make_benches import CONVERT_SEEDS  # noqa: E402
from measure import read_values, wrong_codes  # noqa: E402
from stimulus import convert_codes  # noqa: E402
from whole_circuit import ROOT, TIGHT_FIRST, expand, main, run_side_by_side  # noqa: E402

PARTS = (("2ma", CONVERT_SEEDS[0]), ("05ma", CONVERT_SEEDS[1]))


def count(text, seed):
    """Wrong codes of one part, from the log of its deck, whose codes come from seed."""
    codes = convert_codes(seed)
    names = [f"{kind}_{index}" for index in range(len(codes)) for kind in ("ip", "in", "rdy")] + ["supply"]
    values = read_values(text, names)
    half = values["supply"] / 2
    samples = [(code, values[f"ip_{index}"] - values[f"in_{index}"], values[f"rdy_{index}"] > half)
               for index, code in enumerate(codes)]
    return wrong_codes(samples)


def figures():
    jobs = [(f"convert_{part}", expand(ROOT / "benches" / f"convert_{part}.sp"), TIGHT_FIRST) for part, _ in PARTS]
    results = run_side_by_side(jobs)
    counts = [count(log, seed) for (log, _, _), (_, seed) in zip(results, PARTS)]
    yield "wrong_codes", sum(counts)
    for (part, _), wrong, (_, cpu, attempts) in zip(PARTS, counts, results):
        yield f"wrong_codes_{part}", wrong
        yield f"cpu_s_{part}", f"{cpu:.1f}"
        yield f"attempts_{part}", attempts
    yield "cpu_s", f"{sum(cpu for _, cpu, _ in results):.1f}"
    yield "attempts", max(attempts for _, _, attempts in results)


if __name__ == "__main__":
    main("convert", figures)
