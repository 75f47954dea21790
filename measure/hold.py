from measure import butterfly, waves


def butterfly_mv(name):
    curves = waves.run_file(name)
    forced = waves.signal(curves, "v-sweep")
    return 1000.0 * butterfly.margin(forced, waves.signal(curves, "qb_of_q"), waves.signal(curves, "q_of_qb"))


def measure():
    return {
        "margin_mv": butterfly_mv("hold.txt"),
        "write_port_margin_mv": butterfly_mv("write_port.txt"),
    }


if __name__ == "__main__":
    waves.main(measure)
