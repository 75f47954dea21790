"""REF settling after power-up, REFSEL steps and TM edges, from the settle bench."""

import numpy as np

from measure import waves

TOLERANCE = 1e-3
STILL = 0.25e-3
TAPS = {"fall": 8 / 12, "rise": 10 / 12}
SENSE_TAP = 9 / 12
CURRENT_CYCLES = 10
LEAD = 0.2e-9
IDLE_STEP = 5e-9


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


def idle_wait(time, ref, supply, edge, stop):
    """Settling time of REF from edge, sampled every IDLE_STEP while no read samples it,
    and its final value less the sense tap."""
    at = np.arange(edge + IDLE_STEP, stop - IDLE_STEP / 2, IDLE_STEP)
    if at.size < 8:
        raise waves.MeasureError(f"only {at.size} idle samples between {edge:g} and {stop:g}")
    duration, final = settling(edge, at, np.interp(at, time, ref))
    tap = SENSE_TAP * float(np.mean(np.interp(at[-4:], time, supply)))
    return duration, final - tap


def measure_waves(data):
    time = waves.signal(data, "time")
    ref = waves.signal(data, "v(ref)")
    refsel = waves.signal(data, "v(refsel)")
    tm = waves.signal(data, "v(tm)")
    pchb = waves.signal(data, "v(pchb)")
    supply = waves.signal(data, "v(vddl)")
    current = -waves.signal(data, "i(vddl)")

    vdd = float(np.max(supply))
    powered = waves.crossing(time, supply, 0.9 * vdd, "rise")
    test = waves.crossing(time, tm, vdd / 2, "rise", after=powered)
    fall = waves.crossing(time, refsel, vdd / 2, "fall", after=test)
    rise = waves.crossing(time, refsel, vdd / 2, "rise", after=fall)
    from_high = waves.crossing(time, tm, vdd / 2, "fall", after=rise)
    again = waves.crossing(time, tm, vdd / 2, "rise", after=from_high)
    from_low = waves.crossing(time, tm, vdd / 2, "fall", after=again)
    ends = {"fall": (fall, rise), "rise": (rise, from_high)}

    waits = {}
    for name, (edge, stop) in {"powerup_wait_ns": (powered, test),
                               "tm_fall_vhi_wait_ns": (from_high, again),
                               "tm_fall_vlo_wait_ns": (from_low, time[-1])}.items():
        duration, error = idle_wait(time, ref, supply, edge, stop)
        waits[name] = duration * 1e9
        waits[name.replace("wait_ns", "error_mv")] = error * 1e3

    times, errors = [], []
    for step, (edge, stop) in ends.items():
        at, ref_at = samples(time, pchb, ref, edge, stop)
        duration, final = settling(edge, at, ref_at)
        tap = TAPS[step] * float(np.mean(np.interp(at[-4:], time, supply)))
        times.append(duration)
        errors.append(final - tap)

    at, _ = samples(time, pchb, ref, rise, from_high)
    start, stop = at[-1 - CURRENT_CYCLES], at[-1]
    average = waves.integral(time, current, start, stop) / (stop - start)

    return {
        "settle_ns": max(times) * 1e9,
        "current_ua": average * 1e6,
        "ref_error_mv": max(errors, key=abs) * 1e3,
        **waits,
    }


def measure():
    return measure_waves(waves.run_file("settle.txt"))


if __name__ == "__main__":
    waves.main(measure)
