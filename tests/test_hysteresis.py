import os
import subprocess
import sys

import numpy as np
import pytest

from measure import hysteresis, waves

VDD = 1.2
REF = 0.9
PERIOD = 5e-9
STROBE_AT = 1.0e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def sweep(mode, first_mv, last_mv, trip_mv):
    """Reads stepping 1 mV from first to last; each decides 1 above trip."""
    step = 1 if last_mv > first_mv else -1
    return [(mode, level * 1e-3, level > trip_mv) for level in range(first_mv, last_mv + step, step)]


def standard(high_up=12.3, high_down=-8.6, low_down=-12.4, low_up=9.7, offset=0.4):
    """A run in the bench's order: sense sweep, overdrive reads, then the four trip sweeps."""
    sense = (0, 0, 0)
    reads = sweep(sense, -6, 6, offset)
    reads += [(sense, 0.05, True), (sense, -0.05, False), (sense, 0.05, True)]
    reads += sweep((1, 1, 0), -3, 30, high_up)
    reads += sweep((1, 1, 1), 3, -28, high_down)
    reads += sweep((1, 0, 1), 3, -28, low_down)
    reads += sweep((1, 0, 0), -3, 30, low_up)
    return reads


def synthetic(reads, kick_cm=0.15, kick_diff=0.002, latch_delay=150e-12, q_delay=300e-12):
    """Waveforms of one read a cycle, edges at (k + 1) * PERIOD."""
    stop = (len(reads) + 2) * PERIOD
    time = np.arange(0.0, stop, 10e-12)
    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    clk[time < PERIOD] = 0.0
    zero = np.zeros_like(time)
    strobe, rbl, ref_sample, x1, x2 = zero.copy(), zero + REF, zero + REF, zero + VDD, zero + VDD
    q, tm, refsel, pval = zero.copy(), zero.copy(), zero.copy(), zero.copy()
    bit = False
    for index, (mode, level, decision) in enumerate(reads):
        edge = (index + 1) * PERIOD
        cycle = (time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)
        for signal, value in zip((tm, refsel, pval), mode):
            signal[cycle] = VDD * value
        up = edge + STROBE_AT
        down = edge + PERIOD / 2
        inside = (time >= edge - PERIOD / 2) & (time < down)
        strobe += ramp(time, up, 0.0, VDD) * (time < down)
        droop = ramp(time, up, 0.0, 1.0, width=100e-12) * (time < down)
        rbl[inside] = REF + level - (kick_cm - kick_diff) * droop[inside]
        ref_sample[inside] = REF - kick_cm * droop[inside]
        falling = x1 if decision else x2
        falling -= ramp(time, up + latch_delay, 0.0, VDD) * (time < down)
        if decision != bit:
            start, end = (0.0, VDD) if decision else (VDD, 0.0)
            q[time >= edge] = ramp(time[time >= edge], up + q_delay, start, end)
        bit = decision
    return {"time": time, "v(clk)": clk, "v(strobe)": strobe, "v(rbl)": rbl, "v(ref)": zero + REF,
            "v(q)": q, "v(tm)": tm, "v(refsel)": refsel, "v(pval)": pval,
            "v(xcmp.ref_sample)": ref_sample, "v(xcmp.x1)": x1, "v(xcmp.x2)": x2}


def figures(**trips):
    high, low, sense = hysteresis.measure_hysteresis(synthetic(standard(**trips)))
    return high, low, sense


def test_trip_points_and_hysteresis_at_both_references():
    high, low, sense = figures()
    assert high["trip_high_from0_mv"] == pytest.approx(12.5, abs=0.05)
    assert high["trip_high_from1_mv"] == pytest.approx(-8.5, abs=0.05)
    assert high["hysteresis_mv"] == pytest.approx(21.0, abs=0.1)
    assert low["trip_low_from1_mv"] == pytest.approx(-12.5, abs=0.05)
    assert low["trip_low_from0_mv"] == pytest.approx(9.5, abs=0.05)
    assert low["hysteresis_mv"] == pytest.approx(22.0, abs=0.1)
    assert sense["offset_mv"] == pytest.approx(0.5, abs=0.05)


def test_references_are_not_swapped():
    high, low, _ = figures(high_up=20.3, high_down=-15.6, low_up=4.3, low_down=-4.6)
    assert high["hysteresis_mv"] == pytest.approx(36.0, abs=0.1)
    assert low["hysteresis_mv"] == pytest.approx(9.0, abs=0.1)
    high, low, _ = figures(high_up=4.3, high_down=-4.6, low_up=20.3, low_down=-15.6)
    assert high["hysteresis_mv"] == pytest.approx(9.0, abs=0.1)
    assert low["hysteresis_mv"] == pytest.approx(36.0, abs=0.1)


def test_off_centre_loop_keeps_its_sign():
    high, _, _ = figures(high_up=25.3, high_down=2.4)
    assert high["trip_high_from0_mv"] == pytest.approx(25.5, abs=0.05)
    assert high["trip_high_from1_mv"] == pytest.approx(2.5, abs=0.05)
    assert high["hysteresis_mv"] == pytest.approx(23.0, abs=0.1)


def test_kick_and_decision_times():
    _, _, sense = hysteresis.measure_hysteresis(
        synthetic(standard(), kick_cm=0.15, kick_diff=0.004, latch_delay=150e-12, q_delay=320e-12))
    assert sense["kick_mv"] == pytest.approx(4.0, abs=0.2)
    assert sense["latch_ns"] == pytest.approx(0.15, abs=0.01)
    assert sense["decision_ns"] == pytest.approx(0.32, abs=0.01)
    _, _, sense = hysteresis.measure_hysteresis(synthetic(standard(), kick_diff=-0.003))
    assert sense["kick_mv"] == pytest.approx(-3.0, abs=0.2)


def test_sweep_that_starts_past_its_trip_point_fails():
    reads = standard(high_up=-5.0)
    with pytest.raises(waves.MeasureError, match="already decided"):
        hysteresis.measure_hysteresis(synthetic(reads))


def test_sweep_that_never_trips_fails():
    with pytest.raises(waves.MeasureError, match="never left"):
        hysteresis.measure_hysteresis(synthetic(standard(low_down=-40.0)))


def test_missing_sweep_fails():
    reads = [read for read in standard() if read[0] != (1, 0, 0)]
    with pytest.raises(waves.MeasureError, match="refsel=0 pval=0"):
        hysteresis.measure_hysteresis(synthetic(reads))


def test_missing_vector_fails():
    data = synthetic(standard())
    del data["v(xcmp.ref_sample)"]
    with pytest.raises(waves.MeasureError):
        hysteresis.measure_hysteresis(data)


@pytest.mark.parametrize("case", ["hysteresis_garbled.txt", "hysteresis_no_strobe.txt"])
def test_bad_files_fail_the_post_script(tmp_path, case):
    os.symlink(os.path.join(CASES, case), tmp_path / "hysteresis.txt")
    done = subprocess.run([sys.executable, "-m", "measure.hysteresis"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "measure error" in done.stderr


def test_missing_file_fails_the_post_script(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.hysteresis"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
