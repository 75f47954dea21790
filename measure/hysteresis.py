"""Hysteresis bench figures: trip points from both presets in sense mode and at each window reference."""

import math

import numpy as np

from measure import waves

# levels are read this long before STROBE crosses half its swing, ahead of the kick
LEAD = 0.1e-9
# Q is read this long after STROBE rises, when the SR latch and driver have settled
SETTLE = 1.5e-9
# reads further than this from the reference are the overdrive reads of the sense step
OVERDRIVE = 0.03
# reads further than this are full reads of 0 and 1 through the bitline
FULL = 0.1
# sense reads this near their trip point set the decision time at DISTANCE
NEAR = (0.4e-3, 8e-3)
DISTANCE = 2e-3
# the widest step that a sweep may take across its trip point
STEP = 0.015

SWEEPS = {(False, False, False): "sense_from0", (False, False, True): "sense_from1",
          (True, True, False): "high_from0", (True, True, True): "high_from1",
          (True, False, True): "low_from1", (True, False, False): "low_from0"}


def half_supply(data):
    return 0.5 * float(waves.signal(data, "v(vdd)")[-1])


def reads(data):
    """One record a strobe: level against REF, decision, split time, test pins and preset count.

    A read whose latch outputs are not VDD/2 apart by SETTLE has no split time; only the reads
    that set the decision time must have one.
    """
    time = waves.signal(data, "time")
    half = half_supply(data)
    strobe = waves.signal(data, "v(strobe)")
    rbl, ref = waves.signal(data, "v(rbl)"), waves.signal(data, "v(ref)")
    sample = waves.signal(data, "v(xcmp.ref_sample)")
    split = np.abs(waves.signal(data, "v(xcmp.x1)") - waves.signal(data, "v(xcmp.x2)"))
    q = waves.signal(data, "v(q)")
    presets = waves.crossings(time, waves.signal(data, "v(preset)"), half, "rise")
    edges = waves.crossings(time, waves.signal(data, "v(clk)"), half, "rise")
    records = []
    for at in waves.crossings(time, strobe, half, "rise"):
        if at - LEAD < time[0] or at + SETTLE > time[-1]:
            raise waves.MeasureError(f"strobe at {at:g} too near the end of the run")
        before = at - LEAD
        try:
            parted = waves.crossing(time, split, half, "rise", after=at, before=at + SETTLE) - at
        except waves.MeasureError:
            parted = None
        # the test pins as set up for this read's clock edge; they may change 0.3 ns after it
        edge = edges[edges < at]
        if not edge.size:
            raise waves.MeasureError(f"strobe at {at:g} before any clock edge")
        records.append({
            "time": float(at),
            "level": waves.value_at(time, rbl, before) - waves.value_at(time, ref, before),
            "sample_error": waves.value_at(time, sample, before) - waves.value_at(time, ref, before),
            "bit": waves.value_at(time, q, at + SETTLE) > half,
            "split": parted,
            "mode": tuple(waves.value_at(time, waves.signal(data, name), edge[-1]) > half
                          for name in ("v(tm)", "v(refsel)", "v(pval)")),
            "segment": int(np.sum(presets < at)),
        })
    return records


def sweeps(records):
    """The reads after each preset, by the sweep that the pins name."""
    found = {}
    for segment in sorted({record["segment"] for record in records}):
        chosen = [record for record in records if record["segment"] == segment and abs(record["level"]) < FULL]
        if not chosen:
            continue
        modes = {record["mode"] for record in chosen}
        if len(modes) != 1:
            raise waves.MeasureError(f"the test pins change inside the sweep after preset {segment}")
        name = SWEEPS[modes.pop()]
        if name in found:
            raise waves.MeasureError(f"two sweeps {name}")
        found[name] = chosen
    missing = [name for name in SWEEPS.values() if name not in found]
    if missing:
        raise waves.MeasureError(f"no sweep {', '.join(missing)}")
    return found


def trip_point(records, start):
    """Midpoint of the last read that keeps the start decision and the first that leaves it.

    The sweep runs away from the start decision: up from 0, down from 1.
    """
    if len(records) < 2:
        raise waves.MeasureError("a sweep needs two reads")
    if records[0]["bit"] != start:
        raise waves.MeasureError(f"the first read of the sweep from {start:d} already decided {1 - start:d}")
    for previous, record in zip(records, records[1:]):
        if record["bit"] != start:
            rising = record["level"] > previous["level"]
            if rising != (start == 0):
                raise waves.MeasureError(f"the sweep from {start:d} runs the wrong way at {record['time']:g}")
            if abs(record["level"] - previous["level"]) > STEP:
                raise waves.MeasureError(f"the sweep from {start:d} crosses its trip point in a step of "
                                         f"{abs(record['level'] - previous['level']) * 1e3:.1f} mV")
            return 0.5 * (previous["level"] + record["level"])
    raise waves.MeasureError(f"the sweep from {start:d} never left it")


def decision_near(records, trip):
    """Strobe to x1 and x2 VDD/2 apart, fitted against the log of the distance from the trip point."""
    distance, split = [], []
    for record in records:
        offset = abs(record["level"] - trip)
        if NEAR[0] < offset <= NEAR[1]:
            if record["split"] is None:
                raise waves.MeasureError(f"the read at {record['time']:g} did not decide within {SETTLE * 1e9:g} ns")
            distance.append(math.log(offset))
            split.append(record["split"])
    if len(distance) < 3:
        raise waves.MeasureError(f"{len(distance)} reads within {NEAR[1] * 1e3:g} mV of the trip point")
    slope, intercept = np.polyfit(distance, split, 1)
    if slope >= 0:
        raise waves.MeasureError("the decision does not slow down towards the trip point")
    return intercept + slope * math.log(DISTANCE)


def decision_time(data, records):
    """Strobe to Q, slowest of the overdrive reads that move Q."""
    time = waves.signal(data, "time")
    half = half_supply(data)
    q = waves.signal(data, "v(q)")
    times = []
    for previous, record in zip(records, records[1:]):
        if not OVERDRIVE <= abs(record["level"]) < FULL or record["bit"] == previous["bit"]:
            continue
        edge = "rise" if record["bit"] else "fall"
        times.append(waves.crossing(time, q, half, edge, after=record["time"]) - record["time"])
    if not times:
        raise waves.MeasureError("no read at full overdrive moved Q")
    return max(times)


def kick(data, record):
    """Change of RBL less that of the sampled reference, from before the strobe to the decision."""
    time = waves.signal(data, "time")
    half = half_supply(data)
    at = record["time"]
    output = "v(xcmp.x1)" if record["bit"] else "v(xcmp.x2)"
    decided = waves.crossing(time, waves.signal(data, output), half, "fall", after=at)
    rbl = waves.signal(data, "v(rbl)")
    sample = waves.signal(data, "v(xcmp.ref_sample)")
    before = at - LEAD
    return (waves.value_at(time, rbl, decided) - waves.value_at(time, rbl, before)) \
        - (waves.value_at(time, sample, decided) - waves.value_at(time, sample, before))


def kick_near(data, found, trips, names):
    """Worst kick of the reads nearest the trip points of the named sweeps."""
    kicks = [kick(data, min(found[name], key=lambda record: abs(record["level"] - trips[name])))
             for name in names]
    return max(kicks, key=abs)


def full_read(records, sign):
    chosen = [record for record in records if not record["mode"][0] and sign * record["level"] >= FULL]
    if not chosen:
        raise waves.MeasureError(f"no full read of {int(sign > 0)}")
    return max((record["sample_error"] for record in chosen), key=abs)


def measure_hysteresis(data):
    records = reads(data)
    found = sweeps(records)
    trips = {name: trip_point(chosen, int(name.endswith("1"))) for name, chosen in found.items()}

    start = min(abs(chosen[0]["level"] - trips[name]) for name, chosen in found.items())
    up, down = trips["sense_from0"], trips["sense_from1"]
    near = [record for record in found["sense_from0"] if abs(record["level"] - up) <= NEAR[1]]
    near_down = [record for record in found["sense_from1"] if abs(record["level"] - down) <= NEAR[1]]
    split = max(decision_near(near, up), decision_near(near_down, down))
    sense = [record for record in records if not record["mode"][0]]

    high = {"hysteresis_mv": (trips["high_from0"] - trips["high_from1"]) * 1e3,
            "trip_high_from0_mv": trips["high_from0"] * 1e3,
            "trip_high_from1_mv": trips["high_from1"] * 1e3,
            "kick_mv": kick_near(data, found, trips, ("high_from0", "high_from1")) * 1e3}
    low = {"hysteresis_mv": (trips["low_from0"] - trips["low_from1"]) * 1e3,
           "trip_low_from1_mv": trips["low_from1"] * 1e3,
           "trip_low_from0_mv": trips["low_from0"] * 1e3,
           "kick_mv": kick_near(data, found, trips, ("low_from1", "low_from0")) * 1e3}
    sense_figures = {"trip_sense_from0_mv": up * 1e3,
                     "trip_sense_from1_mv": down * 1e3,
                     "history_mv": (up - down) * 1e3,
                     "offset_mv": 0.5 * (up + down) * 1e3,
                     "decision_2mv_ns": split * 1e9,
                     "decision_ns": decision_time(data, sense) * 1e9,
                     "kick_mv": kick_near(data, found, trips, ("sense_from0", "sense_from1")) * 1e3,
                     "ref_sample_read0_mv": full_read(records, -1) * 1e3,
                     "ref_sample_read1_mv": full_read(records, 1) * 1e3,
                     "start_distance_mv": start * 1e3}
    return [high, low, sense_figures]


def measure():
    # hysteresis_mv is printed twice, at VHI then at VLO, and kick_mv three times, with
    # the sense trip point last; their rows judge every one
    for figures in measure_hysteresis(waves.run_file("hysteresis.txt")):
        waves.report(figures)
    return {}


if __name__ == "__main__":
    waves.main(measure)
