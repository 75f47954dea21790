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


def run(probe_levels=(), probe_bits=(), one=1.15, zero=0.5, kick=0.0):
    """Reads of 1 and 0, then probe reads at the given levels."""
    levels = {pattern.SENSE_ONE_CYCLE: one, pattern.SENSE_ZERO_CYCLE: zero}
    outputs = {pattern.SENSE_ONE_CYCLE: 1, pattern.SENSE_ZERO_CYCLE: 0}
    for cycle, level, bit in zip(pattern.SENSE_PROBE_CYCLES, probe_levels, probe_bits):
        levels[cycle] = level
        outputs[cycle] = bit
    return waveform(pattern.sense_stop_ns(), levels, outputs, kick=kick)


COARSE = ([0.82, 0.85, 0.88, 0.91, 0.94, 0.97, 1.00, 1.03], [0, 0, 0, 1, 1, 1, 1, 1])
FINE = ([0.88, 0.885, 0.89, 0.895, 0.90, 0.905, 0.91, 0.915], [0, 0, 0, 0, 0, 1, 1, 1])


def test_known_margin_and_offset():
    coarse = run(*COARSE)
    figures = sense.measure_sense(coarse, [coarse, run(*FINE)])
    # trip midway between 0.900 and 0.905, reference 0.9
    assert figures["offset_mv"] == pytest.approx(2.5, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(1150 - 902.5, abs=1.0)
    assert figures["zero_mv"] == pytest.approx(902.5 - 500, abs=1.0)


def test_worse_side_is_taken_in_either_order():
    coarse = run(*COARSE, zero=0.8)
    assert sense.measure_sense(coarse, [coarse])["margin_mv"] == pytest.approx(95.0, abs=1.0)
    coarse = run(*COARSE, one=0.99)
    assert sense.measure_sense(coarse, [coarse])["margin_mv"] == pytest.approx(95.0, abs=1.0)


def test_kick_sign():
    coarse = run(*COARSE, kick=-0.02)
    figures = sense.measure_sense(coarse, [coarse])
    assert figures["rbl_kick_mv"] == pytest.approx(-20.0, abs=1.0)
    assert figures["kick_mv"] == pytest.approx(-20.0, abs=1.0)


def test_probes_that_do_not_bracket_fail():
    coarse = run(COARSE[0], [0] * 8)
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(coarse, [coarse])


def test_narrower_bracket_of_two_runs_is_taken():
    coarse = run(*COARSE)
    fine = run([0.895, 0.8975, 0.9, 0.9025, 0.905, 0.9075, 0.91, 0.9125], [0, 0, 1, 1, 1, 1, 1, 1])
    # the runs disagree by 5 mV; each is bracketed on its own
    assert sense.measure_sense(coarse, [coarse, fine])["offset_mv"] == pytest.approx(-1.25, abs=0.1)
    assert sense.measure_sense(coarse, [fine, coarse])["offset_mv"] == pytest.approx(-1.25, abs=0.1)


def test_non_monotonic_probes_fail():
    coarse = run(COARSE[0], [0, 0, 1, 0, 1, 1, 1, 1])
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(coarse, [coarse])


def test_wrong_read_fails():
    bad = run(*COARSE)
    bad["v(q)"] = np.zeros_like(bad["v(q)"])
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(bad, [bad])


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        sense.measure()
