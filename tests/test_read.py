import numpy as np
import pytest

from measure import pattern, read, waves

VDD = 1.2


def synthetic(delay_ns=1.5, current_ua=400.0, flip=None):
    """Q follows each read's expected word delay_ns after the clock edge."""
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
    data = {"time": time, "v(clk)": clock, "v(vddm)": np.full_like(time, VDD),
            "i(vddm)": np.full_like(time, -current_ua * 1e-6)}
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
