"""Code sequences and source lines shared by the unasteer benches."""

import math

CLOCK = 5e-9            # 200 MS/s
EDGE = 100e-12          # logic edges from the bench
WAIT_CLOCKS = 64        # the controller's WAIT_CLOCKS
DECISION_CLOCKS = 10
DECISIONS = 72
SYNC_CLOCKS = 4         # reset synchroniser and the start of the sequence, with a clock to spare
CARRIES = (64, 128, 256, 512)

# Code presented at a falling edge, registered at the next rising edge, through the adder in the next cycle,
# retimed by the drivers one more half cycle later.
LATENCY = 2 * CLOCK


def calibration_time():
    """Time from the release of reset, or a RANGE edge, to READY, with a margin of 20 clocks."""
    return (SYNC_CLOCKS + WAIT_CLOCKS + DECISIONS * DECISION_CLOCKS + 20) * CLOCK


def carry_codes():
    """End points and each major carry with two codes on either side of its edge."""
    codes = [0, 1023]
    for carry in CARRIES:
        codes += [carry - 2, carry - 1, carry, carry + 1]
    return codes


def convert_codes(seed):
    """64 codes: end points, major carries and a seeded spread of the rest, in a fixed shuffled order."""
    import random

    picked = set(carry_codes())
    draw = random.Random(seed)
    while len(picked) < 64:
        picked.add(draw.randrange(1024))
    codes = sorted(picked)
    draw.shuffle(codes)
    return codes


def sine_codes(count=64, cycles=1):
    """A full-scale sine, one code per clock."""
    return [round(511.5 + 511.5 * math.sin(2 * math.pi * cycles * n / count)) for n in range(count)]


def pwl_bits(schedule, bits=10, level="{vdd}", start_level=0):
    """One PWL source value per bit for a list of (time, code), each code held until the next time."""
    waves = []
    for bit in range(bits):
        points = [(0.0, (start_level >> bit) & 1)]
        for time, code in schedule:
            value = (code >> bit) & 1
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, value)]
        words = []
        for time, value in points:
            words.append(f"{time:.6g} {level if value else 0}")
        waves.append(words)
    return waves


def pwl_lines(name, node, words, resistance="1k"):
    """A PWL voltage source behind a series resistor, folded into SPICE continuation lines."""
    lines, line = [], f"V{name} {node}_s 0 pwl("
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    lines.append(f"R{name} {node}_s {node} {resistance}")
    return lines
