from measure import waves


def flip_level(drop, bitline, q, qb):
    """Write bitline level at which the stored 1 on q gives way, in volts."""
    supply = bitline[0] + drop[0]
    if q[0] - qb[0] < 0.5 * supply:
        raise waves.MeasureError("cell does not hold 1 on q at the start of the sweep")
    if q[-1] > qb[-1]:
        raise waves.MeasureError("cell never flipped")
    at = waves.crossing(drop, q - qb, 0.0, "fall")
    return waves.value_at(drop, bitline, at)


def measure():
    sweep = waves.run_file("write.txt")
    level = flip_level(waves.signal(sweep, "v-sweep"), waves.signal(sweep, "v(wbl)"),
                       waves.signal(sweep, "v(xcell.q)"), waves.signal(sweep, "v(xcell.qb)"))
    return {"margin_mv": 1000.0 * level}


if __name__ == "__main__":
    waves.main(measure)
