"""REF settling after REFSEL steps, from the settle bench."""

import numpy as np

from measure import waves

TOLERANCE = 1e-3
STILL = 0.25e-3
TAPS = {"fall": 8 / 12, "rise": 10 / 12}
CURRENT_CYCLES = 10
LEAD = 0.2e-9


def samples(time, pchb, ref, start, stop):
    """REF at the end of each precharge phase inside (start, stop).

    Each sample is taken LEAD before PCHB crosses half its swing. The feedthrough of
    the sampling switches' gates moves REF by a few mV on the edge itself, and that
    would land in every sample if it were taken there.
    """
    level = 0.5 * np.max(pchb)
    edges = waves.crossings(time, pchb, level, "rise") - LEAD
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 8:
        raise waves.MeasureError(f"only {edges.size} clock edges between {start:g} and {stop:g}")
    return edges, np.interp(edges, time, ref)


def settling(edge, at, ref):
    """Time from edge until REF stays within TOLERANCE of its final value, and that value.

    The final value is the mean of the last four samples, which must agree within STILL.
    The time is interpolated between the last sample outside the band and the next one,
    so that it is not rounded to the clock period.
    """
    final = float(np.mean(ref[-4:]))
    if np.ptp(ref[-4:]) > STILL:
        raise waves.MeasureError(f"REF still moving at the end of the step after {edge:g}")
    error = np.abs(ref - final)
    outside = np.nonzero(error > TOLERANCE)[0]
    if outside.size == 0:
        return at[0] - edge, final
    last = outside[-1]
    if last >= error.size - 4:
        raise waves.MeasureError(f"REF not within {TOLERANCE:g} V of its final value after {edge:g}")
    share = (error[last] - TOLERANCE) / (error[last] - error[last + 1])
    return at[last] + share * (at[last + 1] - at[last]) - edge, final


def measure_waves(data):
    time = waves.signal(data, "time")
    ref = waves.signal(data, "v(ref)")
    refsel = waves.signal(data, "v(refsel)")
    pchb = waves.signal(data, "v(pchb)")
    supply = waves.signal(data, "v(vddl)")
    current = -waves.signal(data, "i(vddl)")

    vdd = float(np.max(supply))
    powered = waves.crossing(time, supply, 0.9 * vdd, "rise")
    fall = waves.crossing(time, refsel, vdd / 2, "fall", after=powered)
    rise = waves.crossing(time, refsel, vdd / 2, "rise", after=fall)
    ends = {"fall": (fall, rise), "rise": (rise, time[-1])}

    times, errors = [], []
    for step, (edge, stop) in ends.items():
        at, ref_at = samples(time, pchb, ref, edge, stop)
        duration, final = settling(edge, at, ref_at)
        tap = TAPS[step] * float(np.mean(np.interp(at[-4:], time, supply)))
        times.append(duration)
        errors.append(final - tap)

    at, _ = samples(time, pchb, ref, rise, time[-1])
    start, stop = at[-1 - CURRENT_CYCLES], at[-1]
    average = waves.integral(time, current, start, stop) / (stop - start)

    return {
        "settle_ns": max(times) * 1e9,
        "current_ua": average * 1e6,
        "ref_error_mv": max(errors, key=abs) * 1e3,
    }


def measure():
    return measure_waves(waves.run_file("settle.txt"))


if __name__ == "__main__":
    waves.main(measure)
