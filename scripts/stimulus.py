"""Code sequences, clock and source lines shared by the unasteer benches."""

import math

CLOCK = 5e-9            # 200 MS/s
EDGE = 100e-12          # logic edges from the bench
WAIT_CLOCKS = 400       # the controller's WAIT_CLOCKS
MSB_SEARCH_BITS = 7     # the controller's MSB_SEARCH_BITS
OFFSET_BITS = 6         # the controller's OFFSET_BITS
FINAL_REPEATS = 0       # the d_cosim wrapper's FINAL_REPEATS, one decision per bit in the transistor benches
PRODUCT_REPEATS = 32    # the controller's FINAL_REPEATS, in the build of make ctrl-product
DECISION_CLOCKS = 10
CARRIES = (64, 128, 256, 512)

RELEASE_CLOCKS = 40     # the controller's RELEASE_CLOCKS, from the mirror's disable to READY


def decisions(repeats=FINAL_REPEATS):
    """Decisions of a calibration: the offset and SUB steps, then each MSB phase's search and final decisions."""
    return 2 * (OFFSET_BITS + 1) + 2 * 4 + 4 * 2 * (MSB_SEARCH_BITS + repeats)


def ready_edges(repeats=FINAL_REPEATS):
    """Rising edge on which READY rises after a release of reset that falls between two edges.

    Two synchroniser clocks, START, the wait, the decisions, the release (STORE, CHECK and the rest) and the
    output register.
    """
    return WAIT_CLOCKS + DECISION_CLOCKS * decisions(repeats) + RELEASE_CLOCKS + 3


DECISIONS = decisions()
READY_EDGES = ready_edges()

# A RANGE edge passes the pin synchroniser (two clocks) and restarts the sequence one clock later.
RANGE_READY_EDGES = READY_EDGES + 1


def sine_clock(node, vdd="{vdd}", slow_from=None, slow_period=None):
    """B-source of the bench clock: a 200 MHz sine from 0 to vdd, rising through vdd/2 at CLOCK/4 + k CLOCK.

    From slow_from on (a trough of the fast sine) the clock continues as a slower sine of slow_period, whose
    rising crossings lie at slow_from + slow_period/4 + k slow_period. A sine gives the bridge a clean edge
    without the breakpoints of a pulse source, which would each restart the time step.
    """
    fast = f"0.5*{vdd}*(1-cos(2*pi*time/{CLOCK:.6g}))"
    if slow_from is None:
        expression = fast
    else:
        slow = f"0.5*{vdd}*(1-cos(2*pi*(time-{slow_from:.6g})/{slow_period:.6g}))"
        expression = f"time < {slow_from:.6g} ? {fast} : {slow}"
    return f"BCLK {node}_s 0 V = {expression}"


def ramp(stop, final, steps=20):
    """PWL points of a linear ramp from zero to final over stop, with a corner every stop / steps.

    final is a number, or a parameter name such as "vdd". Each corner is a breakpoint, so the simulator takes
    short steps all along the ramp. A two-point ramp let it take 1 ns steps at half supply, where one
    mismatch sample then ended on a time step too small.
    """
    if steps < 1 or stop <= 0:
        raise ValueError("a ramp needs a positive length and at least one step")
    points = []
    for index in range(steps + 1):
        fraction = index / steps
        level = f"{{{final}*{fraction:.4g}}}" if isinstance(final, str) else f"{final * fraction:.6g}"
        points.append(f"{stop * fraction:.6g} {level}")
    return " ".join(points)


def rising_edge(index):
    """Time of the index-th rising crossing of the fast bench clock, counted from 0."""
    return CLOCK / 4 + index * CLOCK


def falling_edge_after(time):
    """The first falling crossing of the fast clock at or after time."""
    return (math.ceil((time - 0.75 * CLOCK) / CLOCK - 1e-9) + 0.75) * CLOCK


def ready_edge(release, edges=READY_EDGES):
    """Rising edge on which READY rises, for a release of reset (or a RANGE edge) between two edges."""
    first = math.ceil((release - CLOCK / 4) / CLOCK + 1e-9)
    return rising_edge(first + edges - 1)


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
