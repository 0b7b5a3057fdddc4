"""Figures that the unasteer benches compute from ngspice results."""

import math
import re

CARRIES = (64, 128, 256, 512)
FULL_SCALE_CODE = 1023

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    """A result that can't be computed from what the simulation gave."""


def read_values(text, names=None):
    """{name: value} of the 'name = number' lines of an ngspice log; every name asked for must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    for name in names or ():
        value = found.get(name.lower())
        if value is None:
            raise MeasureError(f"the log has no value for {name}")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return found


def _finite(currents, codes):
    for code in codes:
        if code not in currents:
            raise MeasureError(f"code {code} was not measured")
        if not math.isfinite(currents[code]):
            raise MeasureError(f"code {code} has no finite current")


def endpoint_lsb(currents):
    """One LSB from the end points, for a current that must grow with the code."""
    _finite(currents, (0, FULL_SCALE_CODE))
    lsb = (currents[FULL_SCALE_CODE] - currents[0]) / FULL_SCALE_CODE
    if lsb <= 0:
        raise MeasureError("the output current does not grow from code 0 to code 1023")
    return lsb


def carry_dnl(currents, carries=CARRIES):
    """DNL in LSB at each major carry (the step from code c - 1 to c), and the worst magnitude."""
    lsb = endpoint_lsb(currents)
    steps = {}
    for carry in carries:
        _finite(currents, (carry - 1, carry))
        steps[carry] = (currents[carry] - currents[carry - 1]) / lsb - 1
    worst = max(steps.values(), key=abs)
    return steps, abs(worst)


def wrong_codes(samples):
    """Codes more than 1 LSB off the end-point line, or sampled while the DAC was not ready.

    samples: (code, current, ready) for one range, which must hold codes 0 and 1023.
    """
    currents, ready = {}, {}
    for code, current, is_ready in samples:
        if not 0 <= code <= FULL_SCALE_CODE:
            raise MeasureError(f"code {code} is outside 0 to 1023")
        currents[code], ready[code] = current, is_ready
    _finite(currents, currents)
    lsb = endpoint_lsb(currents)
    wrong = 0
    for code, current, is_ready in samples:
        error = (current - currents[0]) / lsb - code
        if abs(error) > 1 or not is_ready:
            wrong += 1
    return wrong


def settle_time(times, values, start, band):
    """Time from start until values stay within band of their last value, in the units of times."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a settling record needs matching times and values")
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    final = values[-1]
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        raise MeasureError("the record ends before the signal settles")
    return last_out - start


def decide_margin(times, decide, strobe_rises, clock_rises, vdd, capture_edge=5):
    """Least time between DECIDE settling at a rail and its capture, over every strobe.

    DECIDE is captured on the capture_edge-th rising clock edge after the strobe rises (the strobe rises just
    after the edge that starts clock 4 of a decision, and the capture is at the start of clock 9). It counts
    as settled once it stays within 10% of vdd from the rail that it holds at capture. A capture at which
    DECIDE is not at a rail gives a negative margin.
    """
    if not strobe_rises:
        raise MeasureError("no strobe edge was found")
    if len(times) != len(decide):
        raise MeasureError("times and DECIDE differ in length")
    margins = []
    for rise in strobe_rises:
        following = [edge for edge in clock_rises if edge > rise]
        capture = following[capture_edge - 1] if len(following) >= capture_edge else None
        if capture is None:
            raise MeasureError(f"no capture edge follows the strobe at {rise:.4g}")
        window = [(t, v) for t, v in zip(times, decide) if rise <= t <= capture]
        if not window:
            raise MeasureError(f"no DECIDE samples between {rise:.4g} and {capture:.4g}")
        level = window[-1][1]
        rail = vdd if level > vdd / 2 else 0.0
        if abs(level - rail) > 0.1 * vdd:
            margins.append(-(capture - rise))
            continue
        settled = rise
        for t, v in window:
            if abs(v - rail) > 0.1 * vdd:
                settled = None
            elif settled is None:
                settled = t
        margins.append(capture - settled)
    return min(margins)


def ratio_error(corrections_lsb):
    """Ratio error g between the MSB units and the LSB array from the corrections c_1..c_4, in percent.

    With every unit (1 + g) times its nominal 64 LSB, c_k = -g times the weight of MSB k.
    """
    weights = (64, 128, 256, 512)
    if len(corrections_lsb) != len(weights):
        raise MeasureError("four corrections are needed")
    fit = sum(c * w for c, w in zip(corrections_lsb, weights)) / sum(w * w for w in weights)
    return -100 * fit


_SEARCH = re.compile(r"unasteer_ctrl: search step=(\d+) phase=([ab]) result=(\d+)")
SUB_SEARCH_BITS = 4
OFFSET_STEP = 5
OFFSET_SEARCH_BITS = 7
PHASES_PER_CALIBRATION = 12


def search_limits(text, msb_bits):
    """Search phases that ended at either end of their range, from the controller's lines in a log.

    The offset step searches 7 bits, the SUB step 4 bits and the MSB steps msb_bits each. Every calibration
    prints twelve phases, so a log with none, or with a calibration cut short, fails.
    """
    results = [(int(step), int(result)) for step, _, result in _SEARCH.findall(text)]
    if not results or len(results) % PHASES_PER_CALIBRATION:
        raise MeasureError(f"the log holds {len(results)} search results, not whole calibrations of twelve")
    count = 0
    for step, result in results:
        if step == OFFSET_STEP:
            bits = OFFSET_SEARCH_BITS
        elif step == 0:
            bits = SUB_SEARCH_BITS
        elif step <= 4:
            bits = msb_bits
        else:
            raise MeasureError(f"search step {step} does not exist")
        top = (1 << bits) - 1
        if result > top:
            raise MeasureError(f"search result {result} of step {step} is out of range")
        if result in (0, top):
            count += 1
    return count


_WINDOW = re.compile(r"unasteer_ctrl: window\b.*")
_WINDOW_LINE = re.compile(r"unasteer_ctrl: window step=([1-4]) phase=([ab]) margin=(\d+)\s*$")
MSB_PHASES = [(step, phase) for step in (1, 2, 3, 4) for phase in "ab"]


def window_margin(text):
    """Least window margin of the MSB searches, from the controller's lines in a log.

    Each MSB search phase prints the distance of its result from the nearer end of its window, 0 where it
    railed. Every calibration prints eight such lines, MSB 64 to 512 with phases a and b, so a log with none,
    a calibration cut short or a line that doesn't read fails.
    """
    phases, margins = [], []
    for line in _WINDOW.findall(text):
        match = _WINDOW_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled window line: {line.strip()}")
        phases.append((int(match[1]), match[2]))
        margins.append(int(match[3]))
    if not margins or len(margins) % len(MSB_PHASES):
        raise MeasureError(f"the log holds {len(margins)} window margins, not whole calibrations of eight")
    for start in range(0, len(phases), len(MSB_PHASES)):
        if phases[start:start + len(MSB_PHASES)] != MSB_PHASES:
            raise MeasureError("the window margins are not in the order of a calibration")
    return min(margins)
