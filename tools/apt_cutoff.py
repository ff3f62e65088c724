"""The adaptive proportion test's cutoff for falran_health (SP 800-90B, section 4.4.2).

    C = 1 + critbinom(W, 2^-H, 1 - alpha)

critbinom(n, p, q) is the smallest k with P(X <= k) >= q for X ~ Binomial(n, p) (scipy's binom.ppf,
exact). B counts the window's bits equal to its first bit, that first bit included, and the test
alarms when B >= C; so a source of min-entropy H alarms in a window with probability P(X >= C) <=
alpha. Falran: W = 1024, H = 0.5 bit, alpha = 2^-20.

Prints `apt_cutoff = C` and the false-alarm probabilities at C - 1 and C that bracket alpha.
"""

import argparse
import sys

from scipy.stats import binom

WINDOW = 1024
H_CLAIMED = 0.5
ALPHA_LOG2 = -20


def apt_cutoff(window=WINDOW, h=H_CLAIMED, alpha=2.0 ** ALPHA_LOG2):
    """C = 1 + critbinom(window, 2^-h, 1 - alpha)."""
    return 1 + int(binom.ppf(1.0 - alpha, window, 2.0 ** -h))


def false_alarm(cutoff, window=WINDOW, h=H_CLAIMED):
    """P(B >= cutoff) for a source at exactly min-entropy h."""
    return float(binom.sf(cutoff - 1, window, 2.0 ** -h))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--window", type=int, default=WINDOW)
    ap.add_argument("--h", type=float, default=H_CLAIMED, help="claimed min-entropy, bits per bit")
    ap.add_argument("--alpha-log2", type=float, default=ALPHA_LOG2, help="log2 of the false-alarm rate")
    args = ap.parse_args(argv)
    alpha = 2.0 ** args.alpha_log2
    c = apt_cutoff(args.window, args.h, alpha)
    # The definition, checked on the exact distribution: C is the first count whose tail is <= alpha.
    if not (false_alarm(c, args.window, args.h) <= alpha < false_alarm(c - 1, args.window, args.h)):
        print(f"apt_cutoff: {c} does not bracket alpha = {alpha:.3e}", file=sys.stderr)
        return 1
    print(f"apt_cutoff = {c}")
    print(f"false_alarm_at_cutoff = {false_alarm(c, args.window, args.h):.4e}")
    print(f"false_alarm_at_cutoff_minus_1 = {false_alarm(c - 1, args.window, args.h):.4e}")
    print(f"alpha = {alpha:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
