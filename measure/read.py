"""Read bench figures: bits read back, access time and energy per read."""

from measure import pattern, waves

SAMPLE_AFTER_NS = 4.8


def measure_read(data):
    time = waves.signal(data, "time")
    clock = waves.signal(data, "v(clk)")
    supply = waves.signal(data, "v(vddm)")
    current = waves.signal(data, "i(vddm)")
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
    charge = -waves.integral(time, current, start, stop)
    energy = charge * vdd / len(energy_cycles)
    return {"bits_ok": float(bits_ok), "access_ns": access * 1e9, "energy_pj": energy * 1e12}


def measure():
    return measure_read(waves.run_file("read.txt"))


if __name__ == "__main__":
    waves.main(measure)
