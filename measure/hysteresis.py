"""Hysteresis bench figures: trip points from both presets at each window reference."""

import numpy as np

from measure import waves

# levels are read this long before STROBE crosses half its swing, ahead of the kick
LEAD = 0.1e-9
# Q is read this long after STROBE rises, when the SR latch and driver have settled
SETTLE = 1.5e-9
# reads further than this from the reference are the decision-time reads
OVERDRIVE = 0.03


def reads(data):
    """One record a strobe: time, levels against REF, decision and the test pins."""
    time = waves.signal(data, "time")
    strobe = waves.signal(data, "v(strobe)")
    half = 0.5 * float(np.max(waves.signal(data, "v(clk)")))
    records = []
    for at in waves.crossings(time, strobe, half, "rise"):
        if at - LEAD < time[0] or at + SETTLE > time[-1]:
            continue
        before = at - LEAD
        records.append({
            "time": float(at),
            "level": waves.value_at(time, waves.signal(data, "v(rbl)"), before)
                     - waves.value_at(time, waves.signal(data, "v(ref)"), before),
            "bit": waves.value_at(time, waves.signal(data, "v(q)"), at + SETTLE) > half,
            "mode": tuple(waves.value_at(time, waves.signal(data, name), at) > half
                          for name in ("v(tm)", "v(refsel)", "v(pval)")),
        })
    return records


def group(records, tm, refsel, pval):
    chosen = [record for record in records if record["mode"] == (tm, refsel, pval)]
    if len(chosen) < 2:
        raise waves.MeasureError(f"fewer than two reads with tm={tm:d} refsel={refsel:d} pval={pval:d}")
    return chosen


def trip_point(records, start):
    """Midpoint of the last read that keeps the start decision and the first that leaves it.

    The sweep runs away from the start decision: up from 0, down from 1.
    """
    if records[0]["bit"] != start:
        raise waves.MeasureError(f"the first read of the sweep from {start:d} already decided {1 - start:d}")
    for previous, record in zip(records, records[1:]):
        if record["bit"] != start:
            rising = record["level"] > previous["level"]
            if rising != (start == 0):
                raise waves.MeasureError(f"the sweep from {start:d} runs the wrong way at {record['time']:g}")
            return 0.5 * (previous["level"] + record["level"])
    raise waves.MeasureError(f"the sweep from {start:d} never left it")


def decision_times(data, records):
    """Strobe to Q and strobe to the latch's first output falling, over the reads that move Q."""
    time = waves.signal(data, "time")
    half = 0.5 * float(np.max(waves.signal(data, "v(clk)")))
    to_q, to_latch = [], []
    for previous, record in zip(records, records[1:]):
        if abs(record["level"]) < OVERDRIVE or record["bit"] == previous["bit"]:
            continue
        at = record["time"]
        edge = "rise" if record["bit"] else "fall"
        to_q.append(waves.crossing(time, waves.signal(data, "v(q)"), half, edge, after=at) - at)
        output = "v(xcmp.x1)" if record["bit"] else "v(xcmp.x2)"
        to_latch.append(waves.crossing(time, waves.signal(data, output), half, "fall", after=at) - at)
    if not to_q:
        raise waves.MeasureError("no read at full overdrive moved Q")
    return max(to_q), max(to_latch)


def kick(data, record):
    """Change of RBL less that of the sampled reference, from before the strobe to the decision."""
    time = waves.signal(data, "time")
    half = 0.5 * float(np.max(waves.signal(data, "v(clk)")))
    at = record["time"]
    output = "v(xcmp.x1)" if record["bit"] else "v(xcmp.x2)"
    decided = waves.crossing(time, waves.signal(data, output), half, "fall", after=at)
    rbl = waves.signal(data, "v(rbl)")
    sample = waves.signal(data, "v(xcmp.ref_sample)")
    before = at - LEAD
    return (waves.value_at(time, rbl, decided) - waves.value_at(time, rbl, before)) \
        - (waves.value_at(time, sample, decided) - waves.value_at(time, sample, before))


def measure_hysteresis(data):
    records = reads(data)

    sense = group(records, False, False, False)
    sweep = [record for record in sense if abs(record["level"]) < OVERDRIVE]
    offset = trip_point(sweep, 0)
    nearest = min(sweep, key=lambda record: abs(record["level"] - offset))
    to_q, to_latch = decision_times(data, sense)

    high_up = trip_point(group(records, True, True, False), 0)
    high_down = trip_point(group(records, True, True, True), 1)
    low_down = trip_point(group(records, True, False, True), 1)
    low_up = trip_point(group(records, True, False, False), 0)

    high = {"hysteresis_mv": (high_up - high_down) * 1e3,
            "trip_high_from0_mv": high_up * 1e3,
            "trip_high_from1_mv": high_down * 1e3}
    low = {"hysteresis_mv": (low_up - low_down) * 1e3,
           "trip_low_from1_mv": low_down * 1e3,
           "trip_low_from0_mv": low_up * 1e3}
    sense_figures = {"offset_mv": offset * 1e3,
                     "kick_mv": kick(data, nearest) * 1e3,
                     "decision_ns": to_q * 1e9,
                     "latch_ns": to_latch * 1e9}
    return [high, low, sense_figures]


def measure():
    # hysteresis_mv is printed twice, at VHI then at VLO, and the row judges both
    for figures in measure_hysteresis(waves.run_file("hysteresis.txt")):
        waves.report(figures)
    return {}


if __name__ == "__main__":
    waves.main(measure)
