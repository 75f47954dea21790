"""Static noise margin of a cross-coupled pair from its two transfer curves.

In axes turned by 45 degrees each curve is a function of u = (q - qb) / sqrt(2),
and the diagonal of the largest square in a lobe is the largest gap between the
curves along v = (q + qb) / sqrt(2).
"""

import numpy as np

from measure.waves import MeasureError

ROOT2 = np.sqrt(2.0)


def _rotated(forced, response, name):
    """u and v of one curve, with u rising."""
    u = (forced - response) / ROOT2
    v = (forced + response) / ROOT2
    if response[0] <= response[-1] or np.any(np.diff(u) <= 0):
        raise MeasureError(f"curve {name} is not a falling transfer curve")
    return u, v


def _gap(forced, qb_of_q, q_of_qb):
    """u along the rotated axis and the gap between the curves along v."""
    forced, qb_of_q, q_of_qb = (np.asarray(a, dtype=float) for a in (forced, qb_of_q, q_of_qb))
    if not (forced.shape == qb_of_q.shape == q_of_qb.shape) or forced.ndim != 1 or forced.size < 8:
        raise MeasureError("transfer curves differ in length or are too short")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(qb_of_q)) and np.all(np.isfinite(q_of_qb))):
        raise MeasureError("transfer curve not finite")
    if np.any(np.diff(forced) <= 0):
        raise MeasureError("forced level does not rise")

    # curve b is mirrored about q = qb, which turns u around
    ua, va = _rotated(forced, qb_of_q, "a")
    ub, vb = _rotated(forced, q_of_qb, "b")
    ub, vb = -ub[::-1], vb[::-1]
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasureError("transfer curves do not overlap")
    u = np.union1d(ua, ub)
    u = u[(u >= low) & (u <= high)]
    return u, np.interp(u, ua, va) - np.interp(u, ub, vb)


def _lobes(gap):
    """Lobe sides from the gap, or None where the pair holds one state only."""
    # the metastable point is where the gap falls through zero; stable
    # points cross the other way
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    best = None
    for index in falling:
        zero = index + 1
        pair = (float(np.max(gap[:zero])) / ROOT2, float(np.max(-gap[zero:])) / ROOT2)
        if best is None or min(pair) > min(best):
            best = pair
    return best


def _missing_lobe(gap):
    """Negative margin of a pair that holds one state only, in volts.

    It is the side of the smallest square of noise that gives the pair a
    metastable point again: the smallest shift of the gap that makes it fall
    through zero somewhere.
    """
    shifts = []
    earlier_high = np.maximum.accumulate(gap)[:-1] > gap[1:]
    later_low = np.minimum.accumulate(gap[::-1])[::-1][1:] < gap[:-1]
    shifts += list(gap[1:][earlier_high & (gap[1:] > 0)])
    shifts += list(-gap[:-1][later_low & (gap[:-1] < 0)])
    if not shifts:
        raise MeasureError("the curves never approach: no noise gives a second state")
    return -float(min(shifts)) / ROOT2


def lobes(forced, qb_of_q, q_of_qb):
    """Sides of the largest squares in the q = 0 and q = 1 lobes, in volts."""
    best = _lobes(_gap(forced, qb_of_q, q_of_qb)[1])
    if best is None:
        raise MeasureError("no metastable point: the pair holds one state only")
    return best


def margin(forced, qb_of_q, q_of_qb):
    """Side of the largest square in the smaller lobe, in volts; negative
    where the pair holds one state only."""
    gap = _gap(forced, qb_of_q, q_of_qb)[1]
    best = _lobes(gap)
    return min(best) if best is not None else _missing_lobe(gap)
