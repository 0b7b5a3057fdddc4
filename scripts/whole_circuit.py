"""Running the whole circuit in ngspice from a signoff command bench."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stimulus import FINAL_REPEATS, PRODUCT_REPEATS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VVP = ROOT / "build" / "ctrl" / "unasteer_ctrl.vvp"
PRODUCT_VVP = ROOT / "build" / "ctrl" / "unasteer_ctrl_product.vvp"

# UNASTEER_FINAL_REPEATS picks the controller build of a run by its count of final decisions, the bench
# build (make ctrl) when it is not set and the product's (make ctrl-product) when it names that count.
REPEATS_VARIABLE = "UNASTEER_FINAL_REPEATS"
TOP_FILES = ("unasteer_core.spice", "unasteer.spice")
FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|time reversal")
INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')

# Simulator settings of every whole-circuit run, chosen by measurement at the three corners. The drivers'
# master nodes float between retiming pulses, and 1 Tohm to ground (1.2 pA, far below their leakage) keeps
# them defined. KLU and gminsteps=0 were faster without mismatch, but with KLU the operating point of a
# mismatch sample fails, so the default solver and operating-point path are kept.
OPTIONS = ".option method=gear chgtol=1e-12 rshunt=1e12"

# d_cosim can't take back a clock edge that reached Icarus in a time step that ngspice then rejects, and
# the run ends with a time step too small. Such a run is made again with another charge tolerance, which
# moves every time step, up to three attempts in all, and the bench prints how many attempts it took.
RETRY_OPTIONS = ".option method=gear chgtol=1e-13 rshunt=1e12"
RETRIED = re.compile(r"Timestep too small")

# The dac run at slow, 0.5 mA, mismatch sample 2 ended on a time step too small with both (at 4.65 us and
# 2.56 us) and passed with 3e-12, so that is the last attempt of the dac and power benches.
# With the comparator's integration phase, 1e-12 first ended on a time step too small in five of nine dac
# runs without mismatch (tt and slow in both ranges, sf at 0.5 mA, mostly within 1 ns after a decision's
# last edge), and 1e-13 then passed in all five, for about 25% more CPU than a passing 1e-12 run. So the
# dac and power benches start with 1e-13 too.
WIDE_OPTIONS = ".option method=gear chgtol=3e-12 rshunt=1e12"
ATTEMPTS = (RETRY_OPTIONS, OPTIONS, WIDE_OPTIONS)

# Once STROBE and LATCH fell half a clock after the capture, 1e-12 C carried five of six dac runs in their
# first attempt (tt and slow in both ranges without mismatch, fast at 0.5 mA with mismatch samples 1 and
# 2; tt at 2 mA stopped at 4.884 us) for 1,149 to 1,201 s of CPU, about 17% less than with 1e-13 C, and
# 1e-13 C stopped the fast run of sample 2 at 5.623 us. So the dac bench starts with 1e-12 C again.
# The convert deck's 2 mA part still stopped with 1e-12 C at tt (5.315 us), and the power run passed with
# 1e-13 C, so those keep their order.
DAC_ATTEMPTS = (OPTIONS, RETRY_OPTIONS, WIDE_OPTIONS)

# The convert deck ended on a time step too small with chgtol=1e-12 at tt (9.24 us of 9.73 us) and at slow
# (3.99 us) and passed with 1e-13 at both, so its first attempt wasted half an hour. It starts with 1e-13.
# At slow it later failed with all three settings above (at 4.0, 3.3 and 5.6 us), and the same deck with a
# relative tolerance of 1e-4 ran through the first failing point to 4.6 us, for about 40% more CPU, so
# that is its last attempt.
CAREFUL_OPTIONS = ".option method=gear chgtol=1e-13 rshunt=1e12 reltol=1e-4"
TIGHT_FIRST = (RETRY_OPTIONS, OPTIONS, CAREFUL_OPTIONS)


def run_side_by_side(jobs):
    """run() for each (name, lines, attempts) at once, one ngspice each; the results in the same order.

    The first failure is raised after every run has ended.
    """
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


# two runs of one bench share the run folder's link to the controller
LINK_LOCK = threading.Lock()


class BenchError(RuntimeError):
    """A whole-circuit run that failed or could not start."""


def final_repeats(environment=None):
    """Count of final decisions that UNASTEER_FINAL_REPEATS asks for, that of the bench build when unset."""
    text = (os.environ if environment is None else environment).get(REPEATS_VARIABLE, "").strip()
    if not text:
        return FINAL_REPEATS
    try:
        repeats = int(text)
    except ValueError:
        raise BenchError(f"{REPEATS_VARIABLE} must be a whole number, not {text!r}") from None
    if repeats not in (FINAL_REPEATS, PRODUCT_REPEATS):
        raise BenchError(f"{REPEATS_VARIABLE} must be {FINAL_REPEATS} or {PRODUCT_REPEATS}, the counts that "
                         "make builds")
    return repeats


def controller_build(repeats):
    """The Icarus build of the controller with repeats final decisions."""
    return PRODUCT_VVP if repeats == PRODUCT_REPEATS else VVP


def top_text():
    """The core and top subcircuits, with the controller loaded from the run folder."""
    text = "\n".join((ROOT / "analog" / name).read_text() for name in TOP_FILES)
    return text.replace("$ROOT/build/ctrl/unasteer_ctrl.vvp", "./ctrl.vvp")


def preamble(title):
    """Title, signoff's header and cell netlist, and the kit's standard cells."""
    return [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            f'.include "{os.environ["PDK_ROOT"]}/{STDCELLS}"', OPTIONS]


def expand(deck):
    """A hand-written bench deck made runnable in the run folder.

    Its includes of the core and top are replaced by their text, because the controller's path must be the
    run folder's, and its other includes are made absolute. The title line goes to the preamble.
    """
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and Path(match[1]).name in TOP_FILES:
            if Path(match[1]).name == TOP_FILES[0]:
                body.append(top_text())
        elif match:
            body.append(f'.include "{(deck.parent / match[1]).resolve()}"')
        else:
            body.append(line)
    return preamble(lines[0]) + body


def ngspice(deck, log_path):
    """Run ngspice on deck in its folder with its output in log_path; (exit code, CPU seconds of this run).

    The CPU time is this process's alone, so that two runs of one bench side by side count apart.
    """
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime


def run(name, lines, attempts=ATTEMPTS, repeats=FINAL_REPEATS):
    """Write NAME.sp in the run folder, run it, and return (log, CPU seconds of ngspice, attempts).

    lines holds OPTIONS as one line, which each attempt replaces by its own options, in the order given.
    repeats is the count of final decisions that the deck's schedule was made for. It must be the one that
    UNASTEER_FINAL_REPEATS asks for, because READY comes 1,280 clocks later in the product's build.
    """
    asked = final_repeats()
    if asked != repeats:
        raise BenchError(f"the {name} deck is scheduled for {repeats} final decisions, and {REPEATS_VARIABLE} "
                         f"asks for {asked}")
    vvp = controller_build(repeats)
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; run make first")
    link = folder / "ctrl.vvp"
    with LINK_LOCK:
        if not (link.is_symlink() and Path(os.readlink(link)) == vvp):
            link.unlink(missing_ok=True)
            link.symlink_to(vvp)
    if OPTIONS not in lines:
        raise BenchError(f"the {name} deck has no options line to set")
    cpu = 0.0
    for attempt, options in enumerate(attempts, 1):
        deck = folder / f"{name}.{attempt}.sp"
        deck.write_text("\n".join(options if line == OPTIONS else line for line in lines) + "\n")
        log_path = folder / f"{name}.{attempt}.log"
        returncode, seconds = ngspice(deck, log_path)
        cpu += seconds
        log = log_path.read_text()
        if returncode == 0 and not FAILED.search(log):
            return log, cpu, attempt
        if not RETRIED.search(log):
            break
    raise BenchError(f"ngspice failed, see {log_path}")


def main(bench, figures):
    """Run a bench's figures function and turn every failure into a non-zero exit."""
    try:
        for name, value in figures():
            print(f"{name} = {value}")
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"{bench} bench: {error}")
