"""Sense bench figures: bitline margin to the comparator's own trip point."""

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


def trip_point(runs):
    """Bitline less sampled reference at the trip point, from the narrowest
    bracket that one run's probes give.

    The decision rests on the difference at the strobe, so each probe is placed
    by it: the sampled reference moves by a few mV from cycle to cycle with the
    kicks of earlier decisions, which would put absolute levels out of order.
    """
    best = None
    for data in runs:
        zeros, ones = [], []
        for cycle in pattern.SENSE_PROBE_CYCLES:
            level, _ = at_strobe(data, cycle, "v(rbl)")
            level -= at_strobe(data, cycle, "v(xcol.xcmp.ref_sample)")[0]
            (ones if decision(data, cycle) else zeros).append((level, cycle))
        if not zeros or not ones:
            continue
        below = max(zeros)
        above = min(ones)
        if below[0] >= above[0]:
            continue
        if best is None or above[0] - below[0] < best[1][0] - best[0][0]:
            best = (below, above, data)
    if best is None:
        raise waves.MeasureError("no run's probes bracket the trip point in order")
    below, above, data = best
    return (below[0] + above[0]) / 2, data, above[1]


def kick(data, cycle):
    """Change of bitline and sampled reference across the decision."""
    time = waves.signal(data, "time")
    rbl_before, strobe = at_strobe(data, cycle, "v(rbl)")
    ref_before, _ = at_strobe(data, cycle, "v(xcol.xcmp.ref_sample)")
    after = strobe + 0.4e-9
    rbl_after = waves.value_at(time, waves.signal(data, "v(rbl)"), after)
    ref_after = waves.value_at(time, waves.signal(data, "v(xcol.xcmp.ref_sample)"), after)
    return rbl_after - rbl_before, ref_after - ref_before


def measure_sense(main, probes):
    if not decision(main, pattern.SENSE_ONE_CYCLE) or decision(main, pattern.SENSE_ZERO_CYCLE):
        raise waves.MeasureError("the reads of 1 and 0 gave wrong data")
    offset, bracket, cycle = trip_point(probes)

    # each read is judged against the reference it sampled, moved by the offset
    one, _ = at_strobe(main, pattern.SENSE_ONE_CYCLE, "v(rbl)")
    one_reference, _ = at_strobe(main, pattern.SENSE_ONE_CYCLE, "v(xcol.xcmp.ref_sample)")
    zero, _ = at_strobe(main, pattern.SENSE_ZERO_CYCLE, "v(rbl)")
    zero_reference, _ = at_strobe(main, pattern.SENSE_ZERO_CYCLE, "v(xcol.xcmp.ref_sample)")
    one_margin = one - (one_reference + offset)
    zero_margin = (zero_reference + offset) - zero
    rbl_kick, ref_kick = kick(bracket, cycle)
    return {
        "margin_mv": min(one_margin, zero_margin) * 1e3,
        "one_mv": one_margin * 1e3,
        "zero_mv": zero_margin * 1e3,
        "offset_mv": offset * 1e3,
        "kick_mv": (rbl_kick - ref_kick) * 1e3,
        "rbl_kick_mv": rbl_kick * 1e3,
    }


def measure():
    coarse = waves.run_file("sense_coarse.txt")
    return measure_sense(coarse, [coarse, waves.run_file("sense_fine.txt")])


if __name__ == "__main__":
    waves.main(measure)
