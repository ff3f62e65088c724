"""Measurement code shared by Falran's command benches: run ngspice, read its printed values,
bisect many units at once, and integrate a noise density.

Every function here fails loudly: an ngspice error, a missing or garbled value, or a noise result
that does not cover the band raises MeasureError. Nothing is ever read as zero.
"""

import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that make an ngspice run worthless (the same families of message that the sign-off rejects).
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|IC on non-existent node", re.M)
_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
_VALUE = re.compile(r"^\s*([A-Za-z_][\w\[\].()]*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    """A simulation failed, or a value that a figure needs is missing or garbled."""


def errors(text):
    """The lines of an ngspice log that void its results."""
    found = [line.strip() for line in text.split("\n") if _ERROR.search(line)]
    found += [f"measure {m[0] or m[1]} failed" for m in _FAILED.findall(text)]
    return found


def run_ngspice(deck, log=None, timeout_s=3600):
    """Run `ngspice -b deck` on one thread; return its output, or raise MeasureError on any error line."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=env, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{deck.name}: ngspice ran out of time ({timeout_s} s)") from error
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exit code {done.returncode}; see {log}")
    if found := errors(text):
        raise MeasureError(f"{deck.name}: {found[0]}; see {log}")
    return text


class Tally:
    """The ngspice runs of one bench and their seconds (each run is one thread, so the seconds are
    core-seconds), for the sign-off's share table. run() is run_ngspice, counted; safe across threads."""

    def __init__(self):
        self.runs = 0
        self.seconds = 0.0
        self._lock = threading.Lock()

    def run(self, deck, log=None, timeout_s=3600):
        start = time.monotonic()
        try:
            return run_ngspice(deck, log, timeout_s)
        finally:
            with self._lock:
                self.runs += 1
                self.seconds += time.monotonic() - start


def values(text, wanted=()):
    """{name: float} of the lines 'name = number ...' (the last value of each name, names in lower case).

    A wanted name that is absent, or whose last line holds no finite number, raises MeasureError.
    """
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            number = math.nan
        found[match[1].lower()] = number
    bad = [name for name in wanted if not math.isfinite(found.get(name.lower(), math.nan))]
    if bad:
        raise MeasureError(f"no finite value for {', '.join(bad)}")
    return found


def bisect_all(decide, lo, hi, steps, widen=0):
    """Bisect many units at once: decide(points) -> list of bools, True where the unit resolved high.

    lo and hi are lists of bounds per unit with decide(lo) False and decide(hi) True (checked on the
    first two calls). With widen = N, a unit that does not change sides between its bounds gets a
    bracket four times as wide about the same centre, up to N times (two more calls each time), and
    the bisection takes two more steps for each widening, so that its resolution is the one asked.
    Each step is one call, i.e. one simulation of all units together. Returns the final (lo, hi)
    lists; the balance point lies between them.
    """
    lo, hi = list(lo), list(hi)
    if len(lo) != len(hi):
        raise ValueError("lo and hi differ in length")
    at_lo, at_hi = decide(lo), decide(hi)
    for tries in range(widen + 1):
        bad = [i for i, (a, b) in enumerate(zip(at_lo, at_hi)) if a or not b]
        if not bad:
            break
        if tries == widen:
            raise MeasureError(f"units {bad} do not change sides between the bounds")
        for i in bad:
            centre, half = (lo[i] + hi[i]) / 2, 2 * (hi[i] - lo[i])
            lo[i], hi[i] = centre - half, centre + half
        steps += 2
        at_lo, at_hi = decide(lo), decide(hi)
    for _ in range(steps):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        for i, high in enumerate(decide(mid)):
            if high:
                hi[i] = mid[i]
            else:
                lo[i] = mid[i]
    return lo, hi


def integrate_density(freqs, density, f_lo, f_hi):
    """RMS of a one-sided density (units/sqrt(Hz)) from f_lo to f_hi, trapezoidal on the given points.

    The points must cover the band; they are interpolated linearly at its two ends.
    """
    if len(freqs) != len(density) or len(freqs) < 2:
        raise MeasureError("a noise result needs two or more points of equal length")
    if not all(math.isfinite(x) for x in list(freqs) + list(density)):
        raise MeasureError("the noise result holds a value that is not finite")
    if f_lo >= f_hi:
        raise MeasureError(f"the band {f_lo:g} to {f_hi:g} Hz is empty")
    pairs = sorted(zip(freqs, density))
    if pairs[0][0] > f_lo * (1 + 1e-9) or pairs[-1][0] < f_hi * (1 - 1e-9):
        raise MeasureError(f"the noise result covers {pairs[0][0]:g} to {pairs[-1][0]:g} Hz, not {f_lo:g} to {f_hi:g} Hz")

    def power_at(f):
        for (fa, da), (fb, db) in zip(pairs, pairs[1:]):
            if fa <= f <= fb:
                t = 0 if fb == fa else (f - fa) / (fb - fa)
                return (da * da) * (1 - t) + (db * db) * t
        raise MeasureError(f"{f:g} Hz is outside the noise result")

    points = [(f_lo, power_at(f_lo))] + [(f, d * d) for f, d in pairs if f_lo < f < f_hi] + [(f_hi, power_at(f_hi))]
    total = sum((fb - fa) * (pa + pb) / 2 for (fa, pa), (fb, pb) in zip(points, points[1:]))
    return math.sqrt(total)


def read_table(path, columns):
    """Rows of numbers from an ngspice `wrdata` file (x y pairs); raises if the file is missing or short."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path.name}: an unparsed line: {line[:80]!r}") from error
        if len(numbers) != columns:
            raise MeasureError(f"{path.name}: {len(numbers)} columns where {columns} were expected")
        rows.append(numbers)
    if not rows:
        raise MeasureError(f"{path.name} is empty")
    return rows
