import numpy as np
import pytest

from measure import pattern, sense, waves

VDD = 1.2


def waveform(stop_ns, levels, outputs, kick=0.0, reference=0.9):
    """Bitline held at levels[cycle] until each strobe and moved by kick after it."""
    time = np.arange(0.0, stop_ns, 0.01) * 1e-9
    rbl = np.full_like(time, VDD)
    strobe = np.zeros_like(time)
    q = np.zeros_like(time)
    ref = np.full_like(time, reference)
    for cycle in range(int(stop_ns // pattern.PERIOD_NS)):
        edge = pattern.edge_ns(cycle) * 1e-9
        fire = edge + 0.8e-9
        strobe += VDD * ((time >= fire) & (time < edge + 2.5e-9))
        if cycle in levels:
            window = (time >= edge) & (time < edge + pattern.PERIOD_NS * 1e-9)
            rbl[window] = levels[cycle]
            rbl[window & (time >= fire + 0.1e-9)] += kick
        if cycle in outputs:
            q[time >= fire + 0.2e-9] = VDD * outputs[cycle]
    return {"time": time, "v(clk)": strobe, "v(vddm)": np.full_like(time, VDD), "v(rbl)": rbl,
            "v(strobe)": strobe, "v(q)": q, "v(ref)": ref, "v(xcol.xcmp.ref_sample)": ref}


def main_run(one=1.15, zero=0.5):
    return waveform(pattern.sense_stop_ns(),
                    {pattern.SENSE_ONE_CYCLE: one, pattern.SENSE_ZERO_CYCLE: zero},
                    {pattern.SENSE_ONE_CYCLE: 1, pattern.SENSE_ZERO_CYCLE: 0})


def probe(level, bit, kick=0.0):
    return waveform(pattern.sense_probe_stop_ns(), {pattern.SENSE_PROBE_CYCLE: level},
                    {pattern.SENSE_PROBE_CYCLE: bit}, kick=kick)


def probes():
    return [probe(0.88, 0), probe(0.92, 1), probe(0.90, 0), probe(0.95, 1)]


def test_known_margin_and_offset():
    figures = sense.measure_sense(main_run(), probes())
    assert figures["margin_mv"] == pytest.approx(240.0, abs=1.0)
    assert figures["offset_mv"] == pytest.approx(10.0, abs=1.0)


def test_worse_side_is_taken_in_either_order():
    low_zero = sense.measure_sense(main_run(zero=0.8), probes())
    assert low_zero["margin_mv"] == pytest.approx(110.0, abs=1.0)
    low_one = sense.measure_sense(main_run(one=0.99), probes())
    assert low_one["margin_mv"] == pytest.approx(80.0, abs=1.0)


def test_kick_sign():
    bracket = [probe(0.90, 0, kick=-0.02), probe(0.92, 1, kick=-0.02)]
    figures = sense.measure_sense(main_run(), bracket)
    assert figures["rbl_kick_mv"] == pytest.approx(-20.0, abs=1.0)
    assert figures["kick_mv"] == pytest.approx(-20.0, abs=1.0)


def test_probes_that_do_not_bracket_fail():
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(main_run(), [probe(0.88, 0), probe(0.90, 0)])


def test_non_monotonic_probes_fail():
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(main_run(), [probe(0.92, 0), probe(0.90, 1)])


def test_wrong_read_fails():
    bad = main_run()
    bad["v(q)"] = np.zeros_like(bad["v(q)"])
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(bad, probes())


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        sense.measure()
