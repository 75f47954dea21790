"""Sense bench figures: bitline margin to the comparator's own trip point."""

import glob
import os

from measure import pattern, waves


def at_strobe(data, cycle, name):
    """A vector's value when STROBE rises in the given cycle."""
    time = waves.signal(data, "time")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2
    edge = pattern.edge_ns(cycle) * 1e-9
    strobe = waves.crossing(time, waves.signal(data, "v(strobe)"), half, "rise",
                            after=edge, before=edge + pattern.PERIOD_NS * 1e-9 / 2)
    return waves.value_at(time, waves.signal(data, name), strobe), strobe


def decision(data, cycle):
    time = waves.signal(data, "time")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2
    at = (pattern.edge_ns(cycle) + 4.5) * 1e-9
    return waves.value_at(time, waves.signal(data, "v(q)"), at) > half


def trip_point(probes):
    """Midpoint between the highest level read as 0 and the lowest read as 1."""
    zeros, ones = [], []
    for data in probes:
        level, _ = at_strobe(data, pattern.SENSE_PROBE_CYCLE, "v(rbl)")
        (ones if decision(data, pattern.SENSE_PROBE_CYCLE) else zeros).append((level, data))
    if not zeros or not ones:
        raise waves.MeasureError("the probes do not bracket the trip point")
    below, below_data = max(zeros, key=lambda item: item[0])
    above, above_data = min(ones, key=lambda item: item[0])
    if below >= above:
        raise waves.MeasureError(f"probe decisions are not monotonic ({below:.4f} V read 0, {above:.4f} V read 1)")
    return (below + above) / 2, above_data


def kick(data):
    """Change of bitline and sampled reference across the decision."""
    time = waves.signal(data, "time")
    cycle = pattern.SENSE_PROBE_CYCLE
    rbl_before, strobe = at_strobe(data, cycle, "v(rbl)")
    ref_before, _ = at_strobe(data, cycle, "v(xcol.xcmp.ref_sample)")
    after = strobe + 0.4e-9
    rbl_after = waves.value_at(time, waves.signal(data, "v(rbl)"), after)
    ref_after = waves.value_at(time, waves.signal(data, "v(xcol.xcmp.ref_sample)"), after)
    return rbl_after - rbl_before, ref_after - ref_before


def measure_sense(main, probes):
    if not decision(main, pattern.SENSE_ONE_CYCLE) or decision(main, pattern.SENSE_ZERO_CYCLE):
        raise waves.MeasureError("the reads of 1 and 0 gave wrong data")
    one, _ = at_strobe(main, pattern.SENSE_ONE_CYCLE, "v(rbl)")
    zero, _ = at_strobe(main, pattern.SENSE_ZERO_CYCLE, "v(rbl)")
    trip, bracket = trip_point(probes)
    reference, _ = at_strobe(bracket, pattern.SENSE_PROBE_CYCLE, "v(xcol.xcmp.ref_sample)")
    rbl_kick, ref_kick = kick(bracket)
    return {
        "margin_mv": min(one - trip, trip - zero) * 1e3,
        "one_mv": (one - trip) * 1e3,
        "zero_mv": (trip - zero) * 1e3,
        "offset_mv": (trip - reference) * 1e3,
        "kick_mv": (rbl_kick - ref_kick) * 1e3,
        "rbl_kick_mv": rbl_kick * 1e3,
    }


def measure():
    folder = os.environ.get("SIGNOFF_DIR", "")
    names = sorted(glob.glob(os.path.join(folder, "sense_probe_*.txt")))
    if len(names) < 2:
        raise waves.MeasureError("fewer than two trip probes")
    return measure_sense(waves.run_file("sense_main.txt"), [waves.load(name) for name in names])


if __name__ == "__main__":
    waves.main(measure)
