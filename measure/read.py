"""Read bench figures: bits read back, access time and energy per read, in all and by block."""

from measure import pattern, waves

SAMPLE_AFTER_NS = 4.8

# each block's supply source in the read bench; the macro's energy is their sum
SUPPLIES = {"control": "i(vctl)", "read_decoder": "i(vrdec)", "write_decoder": "i(vwdec)",
            "ladder": "i(vlad)", "columns": "i(vcol)", "write_drivers": "i(vwd)"}


def measure_read(data):
    time = waves.signal(data, "time")
    clock = waves.signal(data, "v(clk)")
    supply = waves.signal(data, "v(vdd_col)")
    currents = {block: waves.signal(data, name) for block, name in SUPPLIES.items()}
    outputs = [waves.signal(data, f"v(q{bit})") for bit in range(pattern.BITS)]
    vdd = float(supply[-1])
    half = vdd / 2

    schedule = pattern.cycles()
    bits_ok = 0
    for index, cycle in enumerate(schedule):
        if cycle["read"] is None:
            continue
        at = (pattern.edge_ns(index) + SAMPLE_AFTER_NS) * 1e-9
        word = cycle["read"][1]
        for bit, output in enumerate(outputs):
            if (waves.value_at(time, output, at) > half) == bool(word[bit]):
                bits_ok += 1

    access = None
    energy_cycles = pattern.energy_cycles()
    for index in energy_cycles:
        edge = pattern.edge_ns(index) * 1e-9
        clock_edge = waves.crossing(time, clock, half, "rise", after=edge - 0.5e-9, before=edge + 0.5e-9)
        word = schedule[index]["read"][1]
        for bit, output in enumerate(outputs):
            direction = "rise" if word[bit] else "fall"
            try:
                valid = waves.crossing(time, output, half, direction, after=clock_edge,
                                       before=edge + pattern.PERIOD_NS * 1e-9)
            except waves.MeasureError:
                continue
            access = valid - clock_edge if access is None else max(access, valid - clock_edge)
    if access is None:
        raise waves.MeasureError("no q bit toggled in the read-only cycles")

    start = pattern.edge_ns(energy_cycles[0]) * 1e-9
    stop = start + len(energy_cycles) * pattern.PERIOD_NS * 1e-9
    # a source's current is negative while it delivers charge
    energy = {block: -waves.integral(time, current, start, stop) * vdd / len(energy_cycles)
              for block, current in currents.items()}
    figures = {"bits_ok": float(bits_ok), "access_ns": access * 1e9, "energy_pj": sum(energy.values()) * 1e12}
    figures.update({f"energy_{block}_pj": value * 1e12 for block, value in energy.items()})
    return figures


def measure():
    return measure_read(waves.run_file("read.txt"))


if __name__ == "__main__":
    waves.main(measure)
