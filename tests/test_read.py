import numpy as np
import pytest

from measure import pattern, read, waves

VDD = 1.2


SUPPLIES = ["i(vctl)", "i(vrdec)", "i(vwdec)", "i(vlad)", "i(vcol)", "i(vwd)"]


def synthetic(delay_ns=1.5, current_ua=400.0, flip=None, currents=None):
    """Q follows each read's expected word delay_ns after the clock edge.

    The columns' supply carries current_ua and the other blocks nothing, unless
    currents gives each supply its own current in uA.
    """
    time = np.arange(0.0, pattern.stop_ns(), 0.01) * 1e-9
    clock = np.zeros_like(time)
    outputs = np.zeros((pattern.BITS, time.size))
    for index, cycle in enumerate(pattern.cycles()):
        edge = pattern.edge_ns(index) * 1e-9
        clock += VDD * ((time >= edge) & (time < edge + 2.5e-9))
        if cycle["read"] is None:
            continue
        word = list(cycle["read"][1])
        if flip == index:
            word[3] = 1 - word[3]
        for bit in range(pattern.BITS):
            outputs[bit][time >= edge + delay_ns * 1e-9] = VDD * word[bit]
    data = {"time": time, "v(clk)": clock, "v(vdd_col)": np.full_like(time, VDD)}
    currents = currents or {"i(vcol)": current_ua}
    for name in SUPPLIES:
        data[name] = np.full_like(time, -currents.get(name, 0.0) * 1e-6)
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = outputs[bit]
    return data


def test_schedule_reads_every_word_twice():
    reads = [cycle["read"] for cycle in pattern.cycles() if cycle["read"]]
    assert len(reads) * pattern.BITS == 512
    assert sorted(row for row, _ in reads) == sorted(list(range(16)) * 2)
    assert len(pattern.cycles()) == 49


def test_aliased_rows_would_read_the_inverse():
    # a decoder that ignores A3 writes row r + 8 with row r; the swap pass then
    # reads row 8 after row 0 has been inverted
    cycles = pattern.cycles()
    swap = [i for i, c in enumerate(cycles) if c["phase"] == "swap" and c["read"] and c["read"][0] == 8][0]
    written_before = [c["write"][0] for c in cycles[:swap] if c["write"] and c["phase"] == "swap"]
    assert 0 in written_before


def test_perfect_reads_give_known_figures():
    figures = read.measure_read(synthetic())
    assert figures["bits_ok"] == 512
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["energy_pj"] == pytest.approx(400e-6 * VDD * 5e-9 * 1e12, rel=1e-3)


def test_energy_is_split_by_block_and_summed():
    # unequal currents on every supply, so a swapped or dropped source shows
    currents = {name: 10.0 * (index + 1) for index, name in enumerate(SUPPLIES)}
    figures = read.measure_read(synthetic(currents=currents))
    per_ua = VDD * 5e-9 * 1e12 * 1e-6
    assert figures["energy_control_pj"] == pytest.approx(10 * per_ua, rel=1e-3)
    assert figures["energy_read_decoder_pj"] == pytest.approx(20 * per_ua, rel=1e-3)
    assert figures["energy_write_decoder_pj"] == pytest.approx(30 * per_ua, rel=1e-3)
    assert figures["energy_ladder_pj"] == pytest.approx(40 * per_ua, rel=1e-3)
    assert figures["energy_columns_pj"] == pytest.approx(50 * per_ua, rel=1e-3)
    assert figures["energy_write_drivers_pj"] == pytest.approx(60 * per_ua, rel=1e-3)
    assert figures["energy_pj"] == pytest.approx(210 * per_ua, rel=1e-3)


def test_sinking_supply_lowers_the_energy():
    # a block that returns charge counts against the sum, not for it
    figures = read.measure_read(synthetic(currents={"i(vcol)": 400.0, "i(vlad)": -100.0}))
    assert figures["energy_pj"] == pytest.approx(300e-6 * VDD * 5e-9 * 1e12, rel=1e-3)


def test_missing_supply_fails():
    data = synthetic()
    del data["i(vlad)"]
    with pytest.raises(waves.MeasureError):
        read.measure_read(data)


def test_slower_output_gives_longer_access():
    assert read.measure_read(synthetic(delay_ns=3.0))["access_ns"] == pytest.approx(3.0, abs=0.02)


def test_one_wrong_bit_is_counted():
    cycles = pattern.cycles()
    first_swap_read = [i for i, c in enumerate(cycles) if c["phase"] == "swap" and c["read"]][0]
    assert read.measure_read(synthetic(flip=first_swap_read))["bits_ok"] == 511


def test_missing_vector_fails():
    data = synthetic()
    del data["v(q7)"]
    with pytest.raises(waves.MeasureError):
        read.measure_read(data)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        read.measure()
