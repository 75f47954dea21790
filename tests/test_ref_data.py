import numpy as np
import pytest

from measure import pattern, ref_data, waves

VDD = 1.2
TAP = VDD * 9 / 12
STROBE_AFTER = 1.2e-9
STROBE_WIDTH = 2.0e-9


def synthetic(errors_mv, flip=None, strobes=True):
    """REF sits errors_mv[k] off the tap from each read's edge to its strobe's
    fall, and 20 mV below the tap after it; Q follows each read's word."""
    time = np.arange(0.0, pattern.ref_data_stop_ns(), 0.01) * 1e-9
    ref = np.full_like(time, TAP - 0.02)
    strobe = np.zeros_like(time)
    outputs = np.zeros((pattern.BITS, time.size))
    read = 0
    for index, cycle in enumerate(pattern.ref_data_cycles()):
        if cycle["read"] is None:
            continue
        edge = pattern.ref_data_edge_ns(index) * 1e-9
        rise = edge + STROBE_AFTER
        inside = (time >= edge) & (time < rise + STROBE_WIDTH)
        ref[inside] = TAP + errors_mv[read] * 1e-3
        # the kick after the strobe must not count
        ref[(time >= rise) & (time < rise + STROBE_WIDTH)] -= 0.05
        if strobes:
            strobe[(time >= rise) & (time < rise + STROBE_WIDTH)] = VDD
        word = list(cycle["read"][1])
        if flip == read:
            word[5] = 1 - word[5]
        for bit in range(pattern.BITS):
            outputs[bit][time >= edge + 1.5e-9] = VDD * word[bit]
        read += 1
    data = {"time": time, "v(clk)": np.zeros_like(time), "v(vdd_col)": np.full_like(time, VDD),
            "v(xmacro.ref)": ref, "v(xmacro.strobe)": strobe}
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = outputs[bit]
    return data


def test_schedule_flips_whole_words():
    reads = [cycle["read"][1] for cycle in pattern.ref_data_cycles() if cycle["read"]]
    assert len(reads) == pattern.REF_DATA_READS
    for before, after in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(before, after))
        assert len(set(after)) == 1


def test_known_errors_in_order_and_sign():
    given = [-2.0, 1.0, -0.5, 2.5, 0.0, -1.5, 3.0, -3.0]
    errors = ref_data.measure_ref_data(synthetic(given))
    assert [e * 1e3 for e in errors] == pytest.approx(given, abs=0.05)


def test_a_wrong_bit_fails():
    with pytest.raises(waves.MeasureError, match="1 bits read wrong"):
        ref_data.measure_ref_data(synthetic([0.0] * 8, flip=3))


def test_no_strobe_fails():
    with pytest.raises(waves.MeasureError):
        ref_data.measure_ref_data(synthetic([0.0] * 8, strobes=False))


def test_missing_vector_fails():
    data = synthetic([0.0] * 8)
    del data["v(xmacro.ref)"]
    with pytest.raises(waves.MeasureError, match="no vector"):
        ref_data.measure_ref_data(data)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ref_data.txt").write_text("time v(xmacro.ref)\n0 0.9\n1e-9 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError, match="not a number"):
        ref_data.measure()
