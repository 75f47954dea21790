import numpy as np
import pytest

from measure import pattern, sense, waves

VDD = 1.2
REFERENCE = 0.9


def run(probe_levels, probe_bits, one=1.15, zero=0.5, kick=0.0, error=0.0, sample_drop=0.0, correction=0.0):
    """Reads of 1 and 0, then probe reads at the given levels.

    Each level holds until its strobe, the sampled reference sits sample_drop
    below REF, the forced bitline misses its target by error, the source sits
    correction below the target, and kick moves the bitline between the strobe
    and the decision.
    """
    levels = {pattern.SENSE_ONE_CYCLE: one, pattern.SENSE_ZERO_CYCLE: zero}
    bits = {pattern.SENSE_ONE_CYCLE: 1, pattern.SENSE_ZERO_CYCLE: 0}
    for cycle, level, bit in zip(pattern.SENSE_PROBE_CYCLES, probe_levels, probe_bits):
        levels[cycle] = level
        bits[cycle] = bit
    time = np.arange(0.0, pattern.sense_stop_ns(), 0.01) * 1e-9
    rbl = np.full_like(time, VDD)
    source = np.full_like(time, VDD)
    strobe = np.zeros_like(time)
    q = np.zeros_like(time)
    x1 = np.full_like(time, VDD)
    x2 = np.full_like(time, VDD)
    for cycle, level in levels.items():
        edge = pattern.sense_edge_ns(cycle) * 1e-9
        fire = edge + 0.8e-9
        window = (time >= edge) & (time < edge + 2.5e-9)
        strobe[(time >= fire) & (time < edge + 2.5e-9)] = VDD
        source[window] = level
        rbl[window] = level + (error if cycle in pattern.SENSE_PROBE_CYCLES else 0.0)
        rbl[window & (time >= fire)] += kick
        output = x1 if bits[cycle] else x2
        output[(time >= fire + 0.2e-9) & (time < edge + 2.5e-9)] = 0.0
        q[time >= fire + 0.3e-9] = VDD * bits[cycle]
    return {"time": time, "v(clk)": strobe, "v(vddm)": np.full_like(time, VDD), "v(rbl)": rbl,
            "v(level)": source - correction, "v(target)": source, "v(strobe)": strobe, "v(q)": q, "v(ref)": np.full_like(time, REFERENCE),
            "v(xcol.xcmp.ref_sample)": np.full_like(time, REFERENCE - sample_drop),
            "v(xcol.xcmp.x1)": x1, "v(xcol.xcmp.x2)": x2}


COARSE = ([0.856 + 0.008 * index for index in range(12)], [0] * 6 + [1] * 6)
# the first fine probe lies 40 mV below the estimate, the rest step 2 mV
FINE_LEVELS = [0.864] + [0.894 + 0.002 * index for index in range(11)]
FINE = (FINE_LEVELS, [0] * 6 + [1] * 6)


def test_known_margin_and_offset():
    figures = sense.measure_sense(run(*COARSE), run(*FINE))
    # trip midway between 0.902 and 0.904, reference 0.9
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["one_mv"] == pytest.approx(1150 - 903, abs=0.5)
    assert figures["zero_mv"] == pytest.approx(903 - 500, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(247, abs=0.5)
    assert figures["level_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_worse_side_is_taken_in_either_order():
    assert sense.measure_sense(run(*COARSE), run(*FINE, zero=0.8))["margin_mv"] == pytest.approx(103, abs=0.5)
    assert sense.measure_sense(run(*COARSE), run(*FINE, one=0.99))["margin_mv"] == pytest.approx(87, abs=0.5)


def test_level_error_and_sampled_reference_are_signed_and_sized():
    figures = sense.measure_sense(run(*COARSE, error=0.004, sample_drop=0.02),
                                  run(*FINE, error=-0.002, sample_drop=0.02, correction=0.004))
    # the fine sweep's error is taken against its target, not its shifted source
    assert figures["level_error_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["coarse_level_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["sample_one_mv"] == pytest.approx(-20.0, abs=0.05)
    assert figures["sample_zero_mv"] == pytest.approx(-20.0, abs=0.05)
    # the trip is placed by the bitline's own level against the sampled
    # reference: fine probes at 0.900 and 0.902 V against 0.880 V
    assert figures["offset_mv"] == pytest.approx(21.0, abs=0.1)


@pytest.mark.parametrize("size", [-0.02, 0.01])
def test_kick_sign_and_size(size):
    figures = sense.measure_sense(run(*COARSE), run(*FINE, kick=size))
    assert figures["kick_mv"] == pytest.approx(size * 1e3, abs=0.1)


def test_slight_disorder_is_taken_and_printed():
    # fine 1 at +2 mV and 0 at +4 mV, coarse 1 at +4 mV: two thresholds,
    # +1 and +4 mV, are each contradicted by one probe
    bits = [0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
    figures = sense.measure_sense(run(*COARSE), run(FINE_LEVELS, bits))
    assert figures["disorder_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(2.5, abs=0.1)


def test_wide_disorder_takes_the_threshold_with_fewest_contradictions():
    # a stray 1 at -4 mV: only the threshold at +4 mV leaves one probe wrong
    bits = [0, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1]
    figures = sense.measure_sense(run(*COARSE), run(FINE_LEVELS, bits))
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.1)
    assert figures["disorder_mv"] == pytest.approx(8.0, abs=0.01)


def test_fine_sweep_that_misses_is_covered_by_the_coarse_one():
    # the fine sweep lies wholly below the trip, so the coarse crossing between
    # -4 and +4 mV sets it
    levels = [0.864] + [0.870 + 0.002 * index for index in range(11)]
    figures = sense.measure_sense(run(*COARSE), run(levels, [0] * 12))
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.1)


def test_sweeps_that_never_read_1_fail():
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(run(COARSE[0], [0] * 12), run(FINE_LEVELS, [0] * 12))


def test_sweep_that_starts_above_the_trip_fails():
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(run(*COARSE), run(FINE_LEVELS, [1] + [0] * 5 + [1] * 6))


def test_wrong_read_fails():
    bad = run(*FINE)
    bad["v(q)"] = np.zeros_like(bad["v(q)"])
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(run(*COARSE), bad)


@pytest.mark.parametrize("name", ["v(target)", "v(rbl)"])
def test_missing_vector_fails(name):
    fine = run(*FINE)
    del fine[name]
    with pytest.raises(waves.MeasureError):
        sense.measure_sense(run(*COARSE), fine)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        sense.measure()
