"""Column bench figures: a read of 1 then a read of 0, and STROBE to Q for each."""

import numpy as np

from measure import waves

# the bench reads row 0 (written 1) and then row 15 (written 0)
EXPECTED = (1, 0)
# levels are read this long before STROBE crosses half its swing, ahead of the kick
LEAD = 0.1e-9
# Q is read this long after STROBE rises: the specification's 4.0 ns access less
# the 1.25 ns from the clock edge to STROBE at ss_cold
SETTLE = 2.75e-9


def measure_waves(data):
    time = waves.signal(data, "time")
    strobe = waves.signal(data, "v(strobe)")
    rbl = waves.signal(data, "v(rbl)")
    ref = waves.signal(data, "v(ref)")
    q = waves.signal(data, "v(q)")
    half = 0.5 * float(np.max(strobe))
    if half <= 0.0:
        raise waves.MeasureError("STROBE never rises")

    strobes = waves.crossings(time, strobe, half, "rise")
    if len(strobes) != len(EXPECTED):
        raise waves.MeasureError(f"{len(strobes)} strobes, the bench makes {len(EXPECTED)}")

    correct = 0
    delays = []
    margins = []
    for at, expected in zip(strobes, EXPECTED):
        level = waves.value_at(time, rbl, at - LEAD) - waves.value_at(time, ref, at - LEAD)
        margins.append(level if expected else -level)
        if int(waves.value_at(time, q, at + SETTLE) > half) != expected:
            continue
        correct += 1
        edge = "rise" if expected else "fall"
        delays.append(waves.crossing(time, q, half, edge, after=at, before=at + SETTLE) - at)

    # a wrong read has no delay, and the slower correct one stands for the run
    if not delays:
        raise waves.MeasureError("no read gave the written bit")
    return {
        "bits_ok": float(correct),
        "strobe_q_ns": max(delays) * 1e9,
        "read1_margin_mv": margins[0] * 1e3,
        "read0_margin_mv": margins[1] * 1e3,
    }


def measure():
    return measure_waves(waves.run_file("column.txt"))


if __name__ == "__main__":
    waves.main(measure)
