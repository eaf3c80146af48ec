"""Trim search: the fp code whose pole frequency is nearest a target.

Each measurement is a simulation, so the search counts them: successive
approximation over the code range, every code measured at most once.
"""

import math

from heiquad.measure import MeasureError

__all__ = ["TrimError", "search_code"]


class TrimError(MeasureError):
    """The trim cannot be decided: target outside the range, fp not increasing, too few runs.

    .measured holds the code -> fp pairs measured before the failure.
    """

    def __init__(self, message, measured=None):
        super().__init__(message)
        self.measured = dict(sorted((measured or {}).items()))


def _code(x, name):
    if isinstance(x, bool) or not isinstance(x, int):
        raise TrimError(f"{name} must be an integer code, got {x!r}")
    return x


def _seen(measured):
    lo, hi = min(measured), max(measured)
    return (
        f"measured fp: lowest code seen {lo} -> {measured[lo]:.6g} Hz, highest code seen "
        f"{hi} -> {measured[hi]:.6g} Hz ({len(measured)} runs)"
    )


def search_code(measure, target, lo=0, hi=127, max_runs=8):
    """The code in [lo, hi] whose fp is nearest target: (code, fp, {code: fp measured}).

    measure(code) -> fp in Hz runs one simulation; fp must increase with the code.
    Successive approximation finds the largest code with fp <= target, by halving
    the interval (lo - 1, hi + 1) whose ends stand for fp = -inf and +inf; the last
    step leaves two neighbouring codes around the target, both measured, and the
    nearer one wins (the lower one on a tie). For 0..127 that is 7 runs, 8 when
    the target is at or below fp(1) and code 0 is needed. No code is measured twice.

    Raises TrimError, with the fp measured at the end codes seen, when the target
    is outside [fp(lo), fp(hi)] as far as the measured points show (search ended at
    lo with fp(lo) > target, or at hi with fp(hi) < target), when the measured fp do
    not increase with the code, when measure returns no finite positive number, or
    when max_runs cannot cover the range.
    """
    lo, hi = _code(lo, "lo"), _code(hi, "hi")
    max_runs = _code(max_runs, "max_runs")
    if hi < lo:
        raise TrimError(f"empty code range [{lo}, {hi}]")
    try:
        target = float(target)
    except (TypeError, ValueError) as exc:
        raise TrimError(f"target is not a number: {target!r}") from exc
    if not math.isfinite(target) or target <= 0:
        raise TrimError(f"target must be a finite frequency > 0, got {target!r}")
    needed = math.ceil(math.log2(hi - lo + 2))
    if needed > max_runs:
        raise TrimError(f"codes {lo}..{hi} need up to {needed} runs, max_runs is {max_runs}")

    measured = {}

    def fp_of(code):
        if code not in measured:
            fp = measure(code)
            try:
                fp = float(fp)
            except (TypeError, ValueError) as exc:
                raise TrimError(f"measure({code}) returned {fp!r}, not a frequency", measured) from exc
            if not math.isfinite(fp) or fp <= 0:
                raise TrimError(f"measure({code}) returned {fp!r}, not a finite frequency > 0", measured)
            measured[code] = fp
        return measured[code]

    below, above = lo - 1, hi + 1  # fp(below) <= target < fp(above)
    while above - below > 1:
        mid = (below + above + 1) // 2
        if fp_of(mid) <= target:
            below = mid
        else:
            above = mid

    codes = sorted(measured)
    for a, b in zip(codes, codes[1:]):
        if not measured[b] > measured[a]:
            raise TrimError(
                f"fp does not increase with the code: fp({a}) = {measured[a]:.6g} Hz, "
                f"fp({b}) = {measured[b]:.6g} Hz",
                measured,
            )
    if below < lo:
        raise TrimError(
            f"target {target:.6g} Hz is below the tuning range: fp({lo}) = "
            f"{measured[lo]:.6g} Hz > target; {_seen(measured)}",
            measured,
        )
    if above > hi:
        if measured[hi] < target:
            raise TrimError(
                f"target {target:.6g} Hz is above the tuning range: fp({hi}) = "
                f"{measured[hi]:.6g} Hz < target; {_seen(measured)}",
                measured,
            )
        code = hi
    elif target - measured[below] <= measured[above] - target:
        code = below
    else:
        code = above
    return code, measured[code], dict(sorted(measured.items()))
