"""Access bench figure: clock edge to valid Q, worst of the timed reads."""

from measure import pattern, waves


def measure_access(data):
    time = waves.signal(data, "time")
    clock = waves.signal(data, "v(clk)")
    output = waves.signal(data, "v(q)")
    half = float(waves.signal(data, "v(vddm)")[-1]) / 2

    schedule = pattern.access_cycles()
    worst = None
    for index in pattern.access_timed_cycles():
        edge = pattern.edge_ns(index) * 1e-9
        clock_edge = waves.crossing(time, clock, half, "rise", after=edge - 0.5e-9, before=edge + 0.5e-9)
        direction = "rise" if schedule[index]["read"][1] else "fall"
        try:
            valid = waves.crossing(time, output, half, direction, after=clock_edge,
                                   before=edge + pattern.PERIOD_NS * 1e-9)
        except waves.MeasureError:
            raise waves.MeasureError(f"q read wrong in cycle {index}") from None
        delay = valid - clock_edge
        worst = delay if worst is None else max(worst, delay)
    return {"access_ns": worst * 1e9}


def measure():
    return measure_access(waves.run_file("access.txt"))


if __name__ == "__main__":
    waves.main(measure)
