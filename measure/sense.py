"""Sense bench figures: bitline margin to the comparator's own trip point."""

from measure import pattern, waves

# levels are read this long before STROBE crosses half its swing
LEAD = 0.1e-9
# the decision is read from Q this long after the edge
DECIDED_NS = 4.5


def strobe_time(data, cycle):
    time = waves.signal(data, "time")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2
    edge = pattern.sense_edge_ns(cycle) * 1e-9
    return waves.crossing(time, waves.signal(data, "v(strobe)"), half, "rise",
                          after=edge, before=edge + pattern.PERIOD_NS * 1e-9 / 2)


def before_strobe(data, cycle, name):
    """A vector's value 0.1 ns before STROBE rises in the given cycle."""
    return waves.value_at(waves.signal(data, "time"), waves.signal(data, name), strobe_time(data, cycle) - LEAD)


def difference(data, cycle):
    """Bitline less the sampled reference before the strobe."""
    return before_strobe(data, cycle, "v(rbl)") - before_strobe(data, cycle, "v(xcol.xcmp.ref_sample)")


def decision(data, cycle):
    time = waves.signal(data, "time")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2
    at = (pattern.sense_edge_ns(cycle) + DECIDED_NS) * 1e-9
    return waves.value_at(time, waves.signal(data, "v(q)"), at) > half


def level_error(data):
    """Worst signed distance of a forced bitline from its target before the strobe."""
    return max((before_strobe(data, cycle, "v(rbl)") - before_strobe(data, cycle, "v(target)")
                for cycle in pattern.SENSE_PROBE_CYCLES), key=abs)


def trip_point(coarse, fine):
    """Trip point in bitline less sampled reference, from both sweeps.

    The first fine probe lies 40 mV below the coarse estimate and must read 0.
    Decisions near the trip point need not repeat from one read to the next,
    so the trip point is the threshold that the fewest probes of the two runs
    contradict, averaged where several tie; the span over which 0s and 1s
    interleave is returned as the disorder.
    """
    first, *sweep = pattern.SENSE_PROBE_CYCLES
    if decision(fine, first):
        raise waves.MeasureError("the read 40 mV below the trip estimate gave 1")
    probes = sorted([(difference(fine, cycle), decision(fine, cycle), cycle, fine) for cycle in sweep]
                    + [(difference(coarse, cycle), decision(coarse, cycle), cycle, coarse)
                       for cycle in pattern.SENSE_PROBE_CYCLES], key=lambda probe: probe[0])
    ones = [probe for probe in probes if probe[1]]
    zeros = [probe for probe in probes if not probe[1]]
    if not zeros or not ones:
        raise waves.MeasureError("no probe of either sweep reads the other value")
    thresholds = []
    for index in range(1, len(probes)):
        errors = sum(probe[1] for probe in probes[:index]) + sum(not probe[1] for probe in probes[index:])
        thresholds.append((errors, (probes[index - 1][0] + probes[index][0]) / 2))
    fewest = min(errors for errors, _ in thresholds)
    tied = [threshold for errors, threshold in thresholds if errors == fewest]
    trip = sum(tied) / len(tied)
    nearest = min(probes, key=lambda probe: abs(probe[0] - trip))
    disorder = max(0.0, max(zeros, key=lambda probe: probe[0])[0] - min(ones, key=lambda probe: probe[0])[0])
    return trip, nearest, disorder


def kick(probe):
    """Change of bitline less sampled reference from before the strobe to the decision."""
    _, _, cycle, data = probe
    time = waves.signal(data, "time")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2
    at = strobe_time(data, cycle)
    output = "v(xcol.xcmp.x1)" if decision(data, cycle) else "v(xcol.xcmp.x2)"
    decided = waves.crossing(time, waves.signal(data, output), half, "fall", after=at)
    after = waves.value_at(time, waves.signal(data, "v(rbl)"), decided) \
        - waves.value_at(time, waves.signal(data, "v(xcol.xcmp.ref_sample)"), decided)
    return after - difference(data, cycle)


def measure_sense(coarse, fine):
    for data in (coarse, fine):
        if not decision(data, pattern.SENSE_ONE_CYCLE) or decision(data, pattern.SENSE_ZERO_CYCLE):
            raise waves.MeasureError("the reads of 1 and 0 gave wrong data")
    offset, nearest, disorder = trip_point(coarse, fine)
    one = difference(fine, pattern.SENSE_ONE_CYCLE) - offset
    zero = offset - difference(fine, pattern.SENSE_ZERO_CYCLE)
    sample_one, sample_zero = (before_strobe(fine, cycle, "v(xcol.xcmp.ref_sample)") - before_strobe(fine, cycle, "v(ref)")
                               for cycle in (pattern.SENSE_ONE_CYCLE, pattern.SENSE_ZERO_CYCLE))
    return {
        "margin_mv": min(one, zero) * 1e3,
        "one_mv": one * 1e3,
        "zero_mv": zero * 1e3,
        "offset_mv": offset * 1e3,
        "kick_mv": kick(nearest) * 1e3,
        "disorder_mv": disorder * 1e3,
        "level_error_mv": level_error(fine) * 1e3,
        "coarse_level_error_mv": level_error(coarse) * 1e3,
        "sample_one_mv": sample_one * 1e3,
        "sample_zero_mv": sample_zero * 1e3,
    }


def measure():
    return measure_sense(waves.run_file("sense_coarse.txt"), waves.run_file("sense_fine.txt"))


if __name__ == "__main__":
    waves.main(measure)
