"""The health bench's streams and its reference of falran_health, in plain Python (no simulator).

Streams come from Falran's entropy model (model/falran_model.py) with fixed seeds:
- Modelled macros: draw_random_offsets at the budget's R = sigma_r / sigma_n = 15 (sigma_n = 1, so
  offsets are in noise sigmas), zero position offsets, macro_p_one and h_min; a macro's raw bits are
  raw_stream of its 64 units' p_i (unit_p_one).
- A 0.85-biased source: a macro whose 63 other units sit 40 noise sigmas low (settled to 0) and one
  unit at Phi^-1(0.85) sigmas, so that its XOR is one with p = 0.85; its bits are raw_stream of those
  units. (p of a raw one is xor_p_one below, not fm.piling_up: see there.)

A cycle is (raw, rdy, rst_n) as the logic samples them at one rising clk edge. The reference
(Reference.step) is SP 800-90B, sections 4.4.1 and 4.4.2, written from the standard's pseudo-code
with the interface and wake rules of "Falran design" (Health logic, Modes); it gives, for each
edge, the outputs (bit, valid, alarm, ready) after it.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for sub in ("model", "tools"):
    if str(ROOT / sub) not in sys.path:
        sys.path.insert(0, str(ROOT / sub))

import falran_model as fm  # noqa: E402
from apt_cutoff import apt_cutoff  # noqa: E402

H_CLAIMED = fm.H_CLAIMED
ALPHA_LOG2 = -20
RCT_CUTOFF = 1 + int(np.ceil(-ALPHA_LOG2 / H_CLAIMED))   # SP 800-90B 4.4.1: 1 + ceil(20 / 0.5) = 41
APT_WINDOW = 1024
APT_CUTOFF = apt_cutoff(APT_WINDOW, H_CLAIMED, 2.0 ** ALPHA_LOG2)

R_BUDGET = 15.0       # the budget's sigma_offset / sigma_noise
SETTLED_SIGMAS = 40.0  # a unit this far from its balance point never flips (ndtr(-40) = 0 in doubles)


# ---------------------------------------------------------------------------------------------
# Sources

def xor_p_one(p_units):
    """P(XOR of the units = 1) = 1/2 - 1/2 prod(1 - 2 p_i), the piling-up lemma on P(0) - P(1) of each
    unit. For an even count of units, fm.piling_up (1/2 + 1/2 prod(2 p_i - 1)) is P(XOR = 0): two units
    that are always one XOR to 0, and it gives 1. H_min, symmetric in p, is the same from either."""
    return 0.5 - 0.5 * np.prod(1.0 - 2.0 * np.asarray(p_units, dtype=float), axis=-1)


def modelled_macros(seed=fm.SEED, macros=fm.MACROS):
    """p_i of every unit, and p (of a raw one) and H_min of every macro, at R = 15 and zero position
    offsets. H_min is the model's (fm.h_min of fm.macro_p_one)."""
    offsets = fm.draw_random_offsets(R_BUDGET, macros=macros, seed=seed)
    p_units = fm.unit_p_one(offsets, 1.0)
    h = fm.h_min(fm.macro_p_one(offsets, np.zeros(fm.POSITIONS), 1.0))
    return p_units, xor_p_one(p_units), h


def pick_macros(h):
    """Macros for the unbiased cases: the best, the median, the 10th percentile of those above the
    claim, and the one nearest above 0.5 bit. Returns {label: index}."""
    order = np.argsort(h)
    above = [int(i) for i in order if h[i] > H_CLAIMED]
    return {
        "near_05": above[0],
        "p10": above[len(above) // 10],
        "median": int(order[len(order) // 2]),
        "best": int(order[-1]),
    }


def biased_units(p_one=0.85, units=fm.UNITS):
    """p_i of a 64-unit source whose XOR is one with probability p_one (one live unit)."""
    from scipy.special import ndtri
    imbalance = np.full(units, -SETTLED_SIGMAS)
    imbalance[0] = float(ndtri(p_one))
    p_units = fm.unit_p_one(imbalance, 1.0)
    return p_units, float(xor_p_one(p_units))


def bits(p_units, n, seed):
    """n raw bits of a source, fixed seed."""
    return [int(b) for b in fm.raw_stream(p_units, n, np.random.default_rng(seed))]


def starting_on(stream, value):
    """The stream from its first bit equal to value."""
    return stream[stream.index(value):]


def longest_run(stream):
    best = run = 0
    prev = None
    for b in stream:
        run = run + 1 if b == prev else 1
        prev = b
        best = max(best, run)
    return best


# ---------------------------------------------------------------------------------------------
# Cycles

def valid_cycles(stream):
    return [(int(b), 1, 1) for b in stream]


def power_down(n=4):
    """rdy low, raw clamped to 0: a power-down as the macro shows it."""
    return [(0, 0, 1)] * n


def reset(n=2, rdy=1):
    """rst_n low for n edges; the macro keeps running (rdy high, raw a clamped-free bit 0 or 1)."""
    return [(0, rdy, 0)] * n


def start():
    """Reset, then the macro still asleep, as after power-on."""
    return reset(2, rdy=0) + power_down(3)


# ---------------------------------------------------------------------------------------------
# Reference

class Reference:
    """SP 800-90B RCT and APT on the valid bits of one wake period, with ready and alarm."""

    def __init__(self, rct_cutoff=RCT_CUTOFF, window=APT_WINDOW, apt_cut=APT_CUTOFF):
        self.rct_cutoff, self.window, self.apt_cutoff = rct_cutoff, window, apt_cut
        self.bit = self.valid = 0
        self.clear()

    def clear(self):
        self.rct_a = None          # RCT: A, the value of the run (None: no valid bit yet)
        self.rct_b = 0             # RCT: B, its length
        self.apt_a = None          # APT: A, the window's first value
        self.apt_b = 0             # APT: B, bits equal to A, the first included
        self.apt_n = 0             # bits of the window so far
        self.alarm = 0
        self.ready = 0

    def step(self, raw, rdy, rst_n):
        if not rst_n:
            self.bit = self.valid = 0
            self.clear()
            return self.outputs()
        self.bit, self.valid = raw, rdy
        if not rdy:
            self.clear()           # power-down ends the wake period
            return self.outputs()
        alarmed = False
        # 4.4.1: if the next sample equals A, B += 1 and alarm at B >= C; else A = sample, B = 1.
        if self.rct_a is not None and raw == self.rct_a:
            self.rct_b += 1
        else:
            self.rct_a, self.rct_b = raw, 1
        alarmed |= self.rct_b >= self.rct_cutoff
        # 4.4.2: A = the window's first sample, B = 1; each later sample equal to A adds 1; alarm at B >= C.
        if self.apt_n == 0:
            self.apt_a, self.apt_b = raw, 1
        elif raw == self.apt_a:
            self.apt_b += 1
        self.apt_n += 1
        alarmed |= self.apt_b >= self.apt_cutoff
        window_ends = self.apt_n == self.window
        if window_ends:
            self.apt_n = 0
        if alarmed:
            self.alarm = 1
        if self.alarm:
            self.ready = 0
        elif window_ends:
            self.ready = 1
        return self.outputs()

    def outputs(self):
        return (self.bit, self.valid, self.alarm, self.ready)


def reference(cycles):
    ref = Reference()
    return [ref.step(*c) for c in cycles]


def first_index(seq, pred, start=0):
    for i in range(start, len(seq)):
        if pred(seq[i]):
            return i
    return None
