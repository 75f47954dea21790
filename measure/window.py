"""Window bench figures: two-bit window results of 16 comparators."""

import numpy as np

from measure import waves

COLUMNS = 16
# levels are read this long before STROBE crosses half its swing, ahead of the kick
LEAD = 0.1e-9
# Q is read this long after STROBE rises
SETTLE = 1.5e-9
# every tested level lies this far from VHI or VLO, the ladder's taps at 10/12 and 8/12 of VDD
TARGET = 0.05
TAPS = (10 / 12, 8 / 12)
# closer than this is a bench fault
NEAREST = 0.03
# a column's level must not move between its upper and lower read by more than this
DRIFT = 0.01
# each column must see one level above the window, two inside and one below
CODES = [(0, 0), (0, 1), (0, 1), (1, 1)]


def column_read(data, at, column, half):
    """Level against REF before the strobe, decision, and the input margin at the decision."""
    time = waves.signal(data, "time")
    rbl = waves.signal(data, f"v(rbl{column})")
    before = at - LEAD
    reference = waves.value_at(time, waves.signal(data, "v(ref)"), before)
    level = waves.value_at(time, rbl, before) - reference
    if abs(level) < NEAREST:
        raise waves.MeasureError(f"column {column} at {at:g}: level {level * 1e3:.1f} mV from REF")
    bit = waves.value_at(time, waves.signal(data, f"v(q{column})"), at + SETTLE) > half

    # the latch decides when its first output falls through half the supply
    decided = []
    for output in ("x1", "x2"):
        try:
            decided.append(waves.crossing(time, waves.signal(data, f"v(xc{column}.{output})"), half,
                                          "fall", after=at, before=at + SETTLE))
        except waves.MeasureError:
            pass
    if not decided:
        raise waves.MeasureError(f"column {column} at {at:g}: the latch did not decide")
    sample = waves.signal(data, f"v(xc{column}.ref_sample)")
    difference = waves.value_at(time, rbl, min(decided)) - waves.value_at(time, sample, min(decided))
    return {"rbl": level + reference, "level": level, "bit": bit,
            "sample_error": waves.value_at(time, sample, before) - reference,
            "margin": difference if level > 0 else -difference}


def reads(data):
    """Per strobe: the step it belongs to and the 16 columns' reads."""
    time = waves.signal(data, "time")
    half = 0.5 * float(waves.signal(data, "v(vdd)")[-1])
    steps = {"upper": [], "lower": []}
    for at in waves.crossings(time, waves.signal(data, "v(strobe)"), half, "rise"):
        if at - LEAD < time[0] or at + SETTLE > time[-1]:
            raise waves.MeasureError(f"strobe at {at:g} too near the end of the run")
        tm, refsel, pval = (waves.value_at(time, waves.signal(data, name), at) > half
                            for name in ("v(tm)", "v(refsel)", "v(pval)"))
        if not tm or refsel == pval:
            raise waves.MeasureError(f"strobe at {at:g} outside a window step (tm={tm:d} refsel={refsel:d} pval={pval:d})")
        steps["upper" if refsel else "lower"].append(
            [column_read(data, at, column, half) for column in range(COLUMNS)])
    if not steps["upper"] or len(steps["upper"]) != len(steps["lower"]):
        raise waves.MeasureError(f"{len(steps['upper'])} upper and {len(steps['lower'])} lower reads")
    return steps["upper"], steps["lower"]


def measure_window(data):
    upper, lower = reads(data)
    # levels are aimed at the taps' nominal values, so an error of REF is not counted here
    supply = float(waves.signal(data, "v(vdd)")[-1])
    targets = [supply * tap + side for tap in TAPS for side in (TARGET, -TARGET)]
    correct = 0
    margin = np.inf
    error = 0.0
    sample_error = 0.0
    for column in range(COLUMNS):
        codes = []
        for high, low in zip(upper, lower):
            high, low = high[column], low[column]
            if abs(high["rbl"] - low["rbl"]) > DRIFT:
                raise waves.MeasureError(f"column {column}: level moved {(low['rbl'] - high['rbl']) * 1e3:.1f} mV between its reads")
            expected = (int(high["level"] > 0), int(low["level"] > 0))
            codes.append(expected)
            correct += (int(high["bit"]), int(low["bit"])) == expected
            margin = min(margin, high["margin"], low["margin"])
            for read in (high, low):
                error = max(error, min((read["rbl"] - target for target in targets), key=abs), key=abs)
            sample_error = max(sample_error, high["sample_error"], low["sample_error"], key=abs)
        if sorted(codes) != CODES:
            raise waves.MeasureError(f"column {column} saw codes {sorted(codes)}, not one level above, two inside and one below")
    return {"correct": correct, "margin_mv": margin * 1e3, "level_error_mv": error * 1e3,
            "ref_sample_error_mv": sample_error * 1e3}


def ref_errors(data):
    """REF less its tap before each strobe, in the order of the reads."""
    time = waves.signal(data, "time")
    ref = waves.signal(data, "v(ref)")
    refsel = waves.signal(data, "v(refsel)")
    supply = float(waves.signal(data, "v(vdd)")[-1])
    errors = []
    for at in waves.crossings(time, waves.signal(data, "v(strobe)"), 0.5 * supply, "rise"):
        tap = TAPS[0] if waves.value_at(time, refsel, at) > 0.5 * supply else TAPS[1]
        errors.append(waves.value_at(time, ref, at - LEAD) - tap * supply)
    if not errors:
        raise waves.MeasureError("no strobe")
    return errors


def measure():
    data = waves.run_file("window.txt")
    figures = measure_window(data)
    # ref_tap_mv is printed once a read, and its row judges every one
    for error in ref_errors(data):
        waves.report({"ref_tap_mv": error * 1e3})
    return figures


if __name__ == "__main__":
    waves.main(measure)
