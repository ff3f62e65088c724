"""Falran's entropy model ("Falran design", Model).

For unit i of a macro, with untrimmed random offset r_i, the systematic offset s of its position in
the tile, and the noise sigma_n at the cross-coupled nodes (all in the same unit, mV or sigmas):

    p_i   = Phi((r_i + s_pos(i)) / sigma_n)      probability that unit i settles to a one
    eps_i = p_i - 1/2                            its bias
    eps   = -2^(n-1) * prod(-eps_i)              piling-up lemma: bias of the XOR of n units
    p     = 1/2 + eps                            probability of a raw one
    H_min = -log2(1/2 + |eps|)                   min-entropy per raw bit

A macro is 64 units: 8 tiles of 8 positions, unit i = 8 * tile + position. The 10,000 macros of the
yield are drawn with a fixed seed: r_i from N(0, sigma_r).
"""

import math
import re

import numpy as np
from scipy.special import ndtr

UNITS = 64
POSITIONS = 8
MACROS = 10_000
SEED = 20261224
H_CLAIMED = 0.5            # the health tests' claim, bits per raw bit


class NoiseError(ValueError):
    """A noise result that is missing or can't be read."""


def unit_p_one(imbalance, sigma_n):
    """p_i = Phi(imbalance / sigma_n); imbalance > 0 favours a one."""
    sigma_n = check_noise(sigma_n)
    return ndtr(np.asarray(imbalance, dtype=float) / sigma_n)


def piling_up(p_units, axis=-1):
    """P(one) of the XOR of independent units (piling-up lemma):
    1/2 - 2^(n-1) prod(1/2 - p_i) = 1/2 - prod(1 - 2 p_i) / 2."""
    return 0.5 - 0.5 * np.prod(1.0 - 2.0 * np.asarray(p_units, dtype=float), axis=axis)


def h_min(p_one):
    """Min-entropy per bit of a bit that is one with probability p_one."""
    p = np.asarray(p_one, dtype=float)
    return -np.log2(np.maximum(p, 1.0 - p))


def positions(units=UNITS):
    """Each unit's position in its tile."""
    return np.arange(units) % POSITIONS


def draw_random_offsets(sigma_r, macros=MACROS, units=UNITS, seed=SEED):
    """r_i of every unit of every macro, N(0, sigma_r), fixed seed: shape (macros, units)."""
    return np.random.default_rng(seed).normal(0.0, sigma_r, size=(macros, units))


def macro_p_one(random_offsets, position_offsets, sigma_n):
    """p of each macro's raw bit, from its units' random offsets and the tile's position offsets."""
    s = np.asarray(position_offsets, dtype=float)
    if s.shape != (POSITIONS,):
        raise ValueError(f"expected {POSITIONS} position offsets, got shape {s.shape}")
    imbalance = np.asarray(random_offsets, dtype=float) + s[positions(np.shape(random_offsets)[-1])]
    return piling_up(unit_p_one(imbalance, sigma_n))


def yield_pct(hmins, claim=H_CLAIMED):
    """Share of macros at or above the claimed min-entropy, in per cent."""
    return 100.0 * float(np.mean(np.asarray(hmins) >= claim))


def sigma_upper(sigma, dof, confidence=0.90):
    """Top of the two-sided confidence interval of a standard deviation fitted with `dof` degrees of
    freedom (64 for 64 zero-mean samples)."""
    from scipy.stats import chi2
    return sigma * math.sqrt(dof / chi2.ppf((1.0 - confidence) / 2.0, dof))


def model(sigma_r, position_offsets, sigma_n, macros=MACROS, seed=SEED):
    """The 10,000 fixed-seed macros: their p and H_min, with the yield and the median H_min."""
    p = macro_p_one(draw_random_offsets(sigma_r, macros, seed=seed), position_offsets, sigma_n)
    h = h_min(p)
    return {"p_one": p, "h_min": h, "yield_pct": yield_pct(h), "median_hmin": float(np.median(h))}


def predicted_bit(offset, sigma_n, sigmas=3.0):
    """A unit beyond `sigmas` noise sigmas settles to its sign's value: 1, 0, or None (not predicted)."""
    sigma_n = check_noise(sigma_n)
    if abs(offset) <= sigmas * sigma_n:
        return None
    return 1 if offset > 0 else 0


def check_noise(sigma_n):
    """A noise figure must be a finite positive number."""
    try:
        value = float(sigma_n)
    except (TypeError, ValueError):
        raise NoiseError(f"noise result is not a number: {sigma_n!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise NoiseError(f"noise result must be finite and positive, got {sigma_n!r}")
    return value


def read_noise(text, name="sigma_noise_mv"):
    """The noise figure from a bench's printed lines ('name = number'); a clear error if absent or garbled."""
    found = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise NoiseError(f"no '{name} = ...' line in the noise result")
    if len(found) > 1:
        raise NoiseError(f"'{name}' is printed {len(found)} times in the noise result")
    return check_noise(found[0].split("=", 1)[1].strip())


def unit_bits(p_units, cycles, rng):
    """Each unit's settled value on each cycle: shape (cycles, units), independent Bernoulli(p_i)."""
    return (rng.random((cycles, len(p_units))) < np.asarray(p_units)).astype(np.uint8)


def raw_stream(p_units, cycles, rng):
    """The macro's raw bits: the XOR of its units' settled values, cycle by cycle."""
    return np.bitwise_xor.reduce(unit_bits(p_units, cycles, rng), axis=1)
