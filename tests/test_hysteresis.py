import math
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
RAMP = 50e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# split delay of the latch: SLOW - TAU * ln(distance / 1 mV), never under FAST
SLOW = 0.5e-9
TAU = 0.1e-9
FAST = 0.15e-9

SENSE0, SENSE1 = (0, 0, 0), (0, 0, 1)
HIGH0, HIGH1, LOW1, LOW0 = (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0)


def ramp(time, at, low, high, width=RAMP):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def delay(distance_mv):
    return max(FAST, SLOW - TAU * math.log(max(abs(distance_mv), 1e-3)))


def sweep(mode, levels_mv, trip_mv, preset=True):
    """Reads of a sweep; each decides 1 above trip_mv, and a preset leads the first."""
    reads = []
    for index, level in enumerate(levels_mv):
        reads.append({"mode": mode, "level": level * 1e-3, "bit": level > trip_mv,
                      "delay": delay(level - trip_mv), "preset": preset and index == 0, "sample": 0.0})
    return reads


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def standard(sense_up=0.75, sense_down=0.25, high_up=12.3, high_down=-8.7, low_down=-12.3, low_up=9.7,
             read0_sample=-1.4, read1_sample=0.6, start=40):
    """A run in the bench's order: two sense sweeps, overdrive, full reads, four test sweeps."""
    reads = sweep(SENSE0, [-start, -20, -10] + steps(-6, 6, 0.5) + [10, 14], sense_up)
    reads += sweep(SENSE1, [start, 20, 10] + steps(6, -6, -0.5) + [-10, -14], sense_down)
    reads += sweep(SENSE1, [50, -50, 50], sense_down, preset=False)
    reads += [{"mode": SENSE1, "level": -0.6, "bit": False, "delay": FAST, "preset": False, "sample": read0_sample * 1e-3},
              {"mode": SENSE1, "level": 0.3, "bit": True, "delay": FAST, "preset": False, "sample": read1_sample * 1e-3}]
    reads += sweep(HIGH0, [-28, -14] + steps(-4, 30, 2), high_up)
    reads += sweep(HIGH1, [28, 14] + steps(4, -30, -2), high_down)
    reads += sweep(LOW1, [28, 14] + steps(4, -30, -2), low_down)
    reads += sweep(LOW0, [-28, -14] + steps(-4, 30, 2), low_up)
    return reads


def synthetic(reads, kick_cm=0.15, kick_diff=0.002, q_delay=300e-12):
    """Waveforms of one read a cycle, edges at (k + 1) * PERIOD; a preset fills the cycle before its read."""
    stop = (len(reads) + 2) * PERIOD
    time = np.arange(0.0, stop, 10e-12)
    clk = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    clk[time < PERIOD] = 0.0
    zero = np.zeros_like(time)
    strobe, rbl, ref_sample, x1, x2 = zero.copy(), zero + REF, zero + REF, zero + VDD, zero + VDD
    q, tm, refsel, pval, preset = zero.copy(), zero.copy(), zero.copy(), zero.copy(), zero.copy()
    bit = False
    for index, read in enumerate(reads):
        edge = (index + 1) * PERIOD
        cycle = (time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)
        for signal, value in zip((tm, refsel, pval), read["mode"]):
            signal[cycle] = VDD * value
        if read["preset"]:
            preset += ramp(time, edge - 0.8 * PERIOD, 0.0, VDD) * (time < edge - 0.3 * PERIOD)
        up = edge + STROBE_AT
        down = edge + PERIOD / 2
        inside = (time >= edge - PERIOD / 2) & (time < down)
        strobe += ramp(time, up, 0.0, VDD) * (time < down)
        droop = ramp(time, up, 0.0, 1.0, width=100e-12) * (time < down)
        rbl[inside] = REF + read["level"] - (kick_cm - read.get("kick", kick_diff)) * droop[inside]
        ref_sample[inside] = REF + read["sample"] - kick_cm * droop[inside]
        falling = x1 if read["bit"] else x2
        falling -= ramp(time, up + read["delay"], 0.0, VDD) * (time < down)
        if read["bit"] != bit:
            start, end = (0.0, VDD) if read["bit"] else (VDD, 0.0)
            q[time >= edge] = ramp(time[time >= edge], up + q_delay, start, end)
        bit = read["bit"]
    return {"time": time, "v(vdd)": zero + VDD, "v(clk)": clk, "v(strobe)": strobe, "v(rbl)": rbl, "v(ref)": zero + REF,
            "v(q)": q, "v(tm)": tm, "v(refsel)": refsel, "v(pval)": pval, "v(preset)": preset,
            "v(xcmp.ref_sample)": ref_sample, "v(xcmp.x1)": x1, "v(xcmp.x2)": x2}


def figures(**options):
    return hysteresis.measure_hysteresis(synthetic(standard(**options)))


def test_trip_points_and_hysteresis_at_both_references():
    high, low, sense = figures()
    assert high["trip_high_from0_mv"] == pytest.approx(13.0, abs=0.05)
    assert high["trip_high_from1_mv"] == pytest.approx(-9.0, abs=0.05)
    assert high["hysteresis_mv"] == pytest.approx(22.0, abs=0.1)
    assert low["trip_low_from1_mv"] == pytest.approx(-13.0, abs=0.05)
    assert low["trip_low_from0_mv"] == pytest.approx(9.0, abs=0.05)
    assert low["hysteresis_mv"] == pytest.approx(22.0, abs=0.1)


def test_references_are_not_swapped():
    high, low, _ = figures(high_up=20.3, high_down=-15.7, low_up=4.3, low_down=-4.7)
    assert high["hysteresis_mv"] == pytest.approx(36.0, abs=0.1)
    assert low["hysteresis_mv"] == pytest.approx(10.0, abs=0.1)
    high, low, _ = figures(high_up=4.3, high_down=-4.7, low_up=20.3, low_down=-15.7)
    assert high["hysteresis_mv"] == pytest.approx(10.0, abs=0.1)
    assert low["hysteresis_mv"] == pytest.approx(36.0, abs=0.1)


def test_off_centre_loop_keeps_its_sign():
    high, _, _ = figures(high_up=25.3, high_down=2.3)
    assert high["trip_high_from0_mv"] == pytest.approx(25.0, abs=0.05)
    assert high["trip_high_from1_mv"] == pytest.approx(3.0, abs=0.05)
    assert high["hysteresis_mv"] == pytest.approx(22.0, abs=0.1)


def test_sense_trip_points_from_each_preset():
    _, _, sense = figures(sense_up=1.6, sense_down=-0.9)
    assert sense["trip_sense_from0_mv"] == pytest.approx(1.75, abs=0.01)
    assert sense["trip_sense_from1_mv"] == pytest.approx(-0.75, abs=0.01)
    assert sense["history_mv"] == pytest.approx(2.5, abs=0.02)
    assert sense["offset_mv"] == pytest.approx(0.5, abs=0.02)
    _, _, sense = figures(sense_up=-0.9, sense_down=1.6)
    assert sense["history_mv"] == pytest.approx(-2.5, abs=0.02)


def test_decision_time_at_2_mv():
    _, _, sense = figures()
    # STROBE and the split both cross half way along equal ramps, so the delay is the split time
    expected = SLOW - TAU * math.log(2.0)
    assert sense["decision_2mv_ns"] == pytest.approx(expected * 1e9, abs=0.005)
    assert sense["decision_ns"] == pytest.approx(0.3, abs=0.01)


def test_kick_near_the_trip_point():
    _, _, sense = hysteresis.measure_hysteresis(synthetic(standard(), kick_diff=0.004))
    assert sense["kick_mv"] == pytest.approx(4.0, abs=0.2)
    _, _, sense = hysteresis.measure_hysteresis(synthetic(standard(), kick_diff=-0.003))
    assert sense["kick_mv"] == pytest.approx(-3.0, abs=0.2)


def with_kicks(reads, kicks):
    """The reads of each sweep with that sweep's differential kick."""
    return [dict(read, kick=kicks[read["mode"]]) for read in reads]


def test_kick_at_each_reference():
    kicks = {HIGH0: 0.004, HIGH1: 0.001, LOW1: -0.003, LOW0: 0.0005, SENSE0: 0.001, SENSE1: 0.0}
    high, low, sense = hysteresis.measure_hysteresis(synthetic(with_kicks(standard(), kicks)))
    assert high["kick_mv"] == pytest.approx(4.0, abs=0.2)
    assert low["kick_mv"] == pytest.approx(-3.0, abs=0.2)
    assert sense["kick_mv"] == pytest.approx(1.0, abs=0.2)


def test_kick_takes_the_worse_sweep_of_a_reference():
    kicks = {HIGH0: 0.001, HIGH1: -0.0045, LOW1: 0.002, LOW0: 0.0035, SENSE0: 0.0, SENSE1: 0.0}
    high, low, _ = hysteresis.measure_hysteresis(synthetic(with_kicks(standard(), kicks)))
    assert high["kick_mv"] == pytest.approx(-4.5, abs=0.2)
    assert low["kick_mv"] == pytest.approx(3.5, abs=0.2)
    kicks.update({HIGH0: -0.0045, HIGH1: 0.001, LOW1: 0.0035, LOW0: 0.002})
    high, low, _ = hysteresis.measure_hysteresis(synthetic(with_kicks(standard(), kicks)))
    assert high["kick_mv"] == pytest.approx(-4.5, abs=0.2)
    assert low["kick_mv"] == pytest.approx(3.5, abs=0.2)


def test_sampled_reference_in_full_reads():
    _, _, sense = figures(read0_sample=-2.5, read1_sample=0.4)
    assert sense["ref_sample_read0_mv"] == pytest.approx(-2.5, abs=0.01)
    assert sense["ref_sample_read1_mv"] == pytest.approx(0.4, abs=0.01)
    _, _, sense = figures(read0_sample=0.4, read1_sample=-2.5)
    assert sense["ref_sample_read0_mv"] == pytest.approx(0.4, abs=0.01)
    assert sense["ref_sample_read1_mv"] == pytest.approx(-2.5, abs=0.01)


def test_start_distance_is_the_nearest_start():
    _, _, sense = figures()
    # the high sweep from 1 starts at +28 mV against a trip point at -9 mV
    assert sense["start_distance_mv"] == pytest.approx(37.0, abs=0.05)
    # the sense sweep from 1 starts at +25 mV against a trip point at +0.25 mV
    _, _, sense = figures(start=25)
    assert sense["start_distance_mv"] == pytest.approx(24.75, abs=0.05)


def test_sweep_that_starts_past_its_trip_point_fails():
    with pytest.raises(waves.MeasureError, match="already decided"):
        figures(high_up=-30.0)


def test_sweep_that_never_trips_fails():
    with pytest.raises(waves.MeasureError, match="never left"):
        figures(low_down=-40.0)


def test_sweep_that_only_trips_on_the_overdrive_reads_fails():
    # the sweep from 1 ends at -14 mV, so only the +50 and -50 mV reads after it decide 0
    with pytest.raises(waves.MeasureError, match="step of 100.0 mV"):
        figures(sense_down=-20.0)


def test_missing_sweep_fails():
    reads = [read for read in standard() if read["mode"] != LOW0]
    with pytest.raises(waves.MeasureError, match="no sweep low_from0"):
        hysteresis.measure_hysteresis(synthetic(reads))


def test_undecided_read_near_the_trip_point_fails():
    reads = standard()
    near = next(read for read in reads if read["mode"] == SENSE0 and read["level"] == 0.0015)
    near["delay"] = 2e-9
    with pytest.raises(waves.MeasureError, match="did not decide"):
        hysteresis.measure_hysteresis(synthetic(reads))


def test_undecided_read_away_from_the_sense_sweeps_is_kept():
    reads = standard()
    slow = next(read for read in reads if read["mode"] == LOW1 and read["level"] == -0.012)
    slow["delay"] = 2e-9
    _, low, _ = hysteresis.measure_hysteresis(synthetic(reads))
    assert low["trip_low_from1_mv"] == pytest.approx(-13.0, abs=0.05)


def test_missing_full_read_fails():
    reads = [read for read in standard() if read["level"] != -0.6]
    with pytest.raises(waves.MeasureError, match="no full read of 0"):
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
