"""REF-under-data bench figures: REF less the sense tap at each strobe, while
every column reads whole words that flip between all 0 and all 1."""

from measure import pattern, read, waves

# REF is read this long before STROBE crosses half its swing, ahead of the kick
LEAD = 0.1e-9
# the sense tap: nine of the sense string's twelve equal segments below it
SENSE_TAP = 9 / 12


def measure_ref_data(data):
    """REF less its tap at each read's strobe, in volts, in the order of the reads.

    Every bit must read back, or the reads did not flip the columns' decisions
    and the figure would not be the one asked for.
    """
    time = waves.signal(data, "time")
    ref = waves.signal(data, "v(xmacro.ref)")
    strobe = waves.signal(data, "v(xmacro.strobe)")
    vdd = float(waves.signal(data, "v(vdd_col)")[-1])
    outputs = [waves.signal(data, f"v(q{bit})") for bit in range(pattern.BITS)]
    half = vdd / 2

    errors = []
    wrong = 0
    for index, cycle in enumerate(pattern.ref_data_cycles()):
        if cycle["read"] is None:
            continue
        edge = pattern.ref_data_edge_ns(index) * 1e-9
        at = waves.crossing(time, strobe, half, "rise", after=edge, before=edge + pattern.PERIOD_NS * 1e-9)
        errors.append(waves.value_at(time, ref, at - LEAD) - SENSE_TAP * vdd)
        sample = edge + read.SAMPLE_AFTER_NS * 1e-9
        word = cycle["read"][1]
        wrong += sum((waves.value_at(time, output, sample) > half) != bool(word[bit])
                     for bit, output in enumerate(outputs))
    if wrong:
        raise waves.MeasureError(f"{wrong} bits read wrong: the words did not flip as scheduled")
    return errors


def measure():
    # ref_tap_mv is printed once a read, and its row judges every one
    for error in measure_ref_data(waves.run_file("ref_data.txt")):
        waves.report({"ref_tap_mv": error * 1e3})
    return {}


if __name__ == "__main__":
    waves.main(measure)
