import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import settle, waves

VDD = 1.2
VHI = VDD * 10 / 12
VSENSE = VDD * 9 / 12
VLO = VDD * 8 / 12
TEST = 200.35e-9
CLOCK = 220e-9
FALL = 240.35e-9
RISE = 340.35e-9
FROM_HIGH = 420.35e-9
AGAIN = 620.35e-9
FROM_LOW = 720.35e-9
STOP = 920e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def edge(time, at, low, high):
    """Step from low to high at time at, with a 100 ps ramp."""
    return low + (high - low) * np.clip((time - at) / 100e-12, 0.0, 1.0)


def approach(ref, time, at, target, tau):
    """REF from its value at at towards target with time constant tau."""
    after = time >= at
    start = ref[np.argmax(after)]
    ref[after] = target + (start - target) * np.exp(-(time[after] - at) / tau)


def synthetic(tau_fall=6e-9, tau_rise=4e-9, offset_lo=0.0, offset_hi=0.0, kick=0.03,
              feedthrough=0.005, current_ua=62.5, stop=STOP, tau_power=15e-9,
              tau_from_high=12e-9, tau_from_low=14e-9, offset_sense=0.0):
    time = np.arange(0.0, stop, 10e-12)
    phase = np.mod(time, 5e-9)
    clocked = (time >= CLOCK) & (time < CLOCK + 40 * 5e-9)
    pchb = np.where(clocked & (phase < 2.5e-9), VDD, 0.0)
    pchb = np.minimum(pchb, VDD * np.clip(phase / 100e-12, 0.0, 1.0))
    refsel = VDD - edge(time, FALL, 0.0, VDD) + edge(time, RISE, 0.0, VDD) - edge(time, FROM_HIGH, 0.0, VDD)
    tm = (edge(time, TEST, 0.0, VDD) - edge(time, FROM_HIGH, 0.0, VDD)
          + edge(time, AGAIN, 0.0, VDD) - edge(time, FROM_LOW, 0.0, VDD))

    hi, lo, sense = VHI + offset_hi, VLO + offset_lo, VSENSE + offset_sense
    ref = sense * (1.0 - np.exp(-time / tau_power))
    approach(ref, time, TEST, hi, 2e-9)
    approach(ref, time, FALL, lo, tau_fall)
    approach(ref, time, RISE, hi, tau_rise)
    approach(ref, time, FROM_HIGH, sense, tau_from_high)
    approach(ref, time, AGAIN, lo, 2e-9)
    approach(ref, time, FROM_LOW, sense, tau_from_low)

    # the comparators' kick, present from the strobe until just after the precharge starts
    ref += clocked * kick * ((phase > 1.25e-9) & (phase < 3e-9))
    ref += clocked * feedthrough * (phase < 0.3e-9)

    return {"time": time, "v(ref)": ref, "v(refsel)": refsel, "v(tm)": tm, "v(pchb)": pchb,
            "v(vddl)": edge(time, 0.0, 0.0, VDD), "i(vddl)": np.full_like(time, -current_ua * 1e-6)}


def expected_ns(tau, step=VHI - VLO):
    return tau * math.log(step / settle.TOLERANCE) * 1e9


def test_slower_step_is_reported():
    figures = settle.measure_waves(synthetic(tau_fall=6e-9, tau_rise=4e-9))
    assert figures["settle_ns"] == pytest.approx(expected_ns(6e-9), abs=1.0)


def test_either_step_can_be_the_slower():
    figures = settle.measure_waves(synthetic(tau_fall=4e-9, tau_rise=7e-9))
    assert figures["settle_ns"] == pytest.approx(expected_ns(7e-9), abs=1.0)
    figures = settle.measure_waves(synthetic(tau_fall=7e-9, tau_rise=4e-9))
    assert figures["settle_ns"] == pytest.approx(expected_ns(7e-9), abs=1.0)


def test_twice_the_time_constant_is_seen():
    short = settle.measure_waves(synthetic(tau_fall=3e-9, tau_rise=3e-9))["settle_ns"]
    long = settle.measure_waves(synthetic(tau_fall=6e-9, tau_rise=6e-9))["settle_ns"]
    assert long / short == pytest.approx(2.0, rel=0.1)


def test_kick_outside_the_sampling_phase_is_ignored():
    plain = settle.measure_waves(synthetic(kick=0.0, feedthrough=0.0))
    kicked = settle.measure_waves(synthetic(kick=0.05, feedthrough=0.01))
    assert kicked["settle_ns"] == pytest.approx(plain["settle_ns"], abs=0.05)
    assert kicked["ref_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_tap_error_keeps_its_sign_and_the_worse_tap():
    assert settle.measure_waves(synthetic(offset_hi=3e-3))["ref_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert settle.measure_waves(synthetic(offset_lo=-2e-3))["ref_error_mv"] == pytest.approx(-2.0, abs=0.05)
    both = synthetic(offset_hi=3e-3, offset_lo=-5e-3)
    assert settle.measure_waves(both)["ref_error_mv"] == pytest.approx(-5.0, abs=0.05)
    both = synthetic(offset_hi=-5e-3, offset_lo=3e-3)
    assert settle.measure_waves(both)["ref_error_mv"] == pytest.approx(-5.0, abs=0.05)


def test_ladder_current_in_microamps():
    assert settle.measure_waves(synthetic(current_ua=62.5))["current_ua"] == pytest.approx(62.5, rel=1e-3)


def test_reference_still_moving_fails():
    with pytest.raises(waves.MeasureError):
        settle.measure_waves(synthetic(tau_fall=40e-9))


def test_run_without_the_second_step_fails():
    with pytest.raises(waves.MeasureError):
        settle.measure_waves(synthetic(stop=RISE - 10e-9))


def test_power_up_wait():
    figures = settle.measure_waves(synthetic(tau_power=12e-9))
    assert figures["powerup_wait_ns"] == pytest.approx(expected_ns(12e-9, VSENSE), abs=3.0)
    slow = settle.measure_waves(synthetic(tau_power=24e-9))["powerup_wait_ns"]
    assert slow / figures["powerup_wait_ns"] == pytest.approx(2.0, rel=0.1)


def test_waits_after_test_mode_are_told_apart():
    figures = settle.measure_waves(synthetic(tau_from_high=10e-9, tau_from_low=20e-9))
    assert figures["tm_fall_vhi_wait_ns"] == pytest.approx(expected_ns(10e-9, VHI - VSENSE), abs=3.0)
    assert figures["tm_fall_vlo_wait_ns"] == pytest.approx(expected_ns(20e-9, VSENSE - VLO), abs=3.0)
    swapped = settle.measure_waves(synthetic(tau_from_high=20e-9, tau_from_low=10e-9))
    assert swapped["tm_fall_vhi_wait_ns"] == pytest.approx(figures["tm_fall_vlo_wait_ns"], abs=3.0)


def test_sense_tap_error_keeps_its_sign():
    figures = settle.measure_waves(synthetic(offset_sense=-4e-3))
    assert figures["powerup_error_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["tm_fall_vlo_error_mv"] == pytest.approx(-4.0, abs=0.05)


def test_sense_mode_still_moving_fails():
    with pytest.raises(waves.MeasureError):
        settle.measure_waves(synthetic(tau_from_low=80e-9))


def test_run_without_the_last_test_visit_fails():
    with pytest.raises(waves.MeasureError):
        settle.measure_waves(synthetic(stop=AGAIN + 50e-9))


def test_missing_vector_fails():
    data = synthetic()
    del data["v(pchb)"]
    with pytest.raises(waves.MeasureError):
        settle.measure_waves(data)


@pytest.mark.parametrize("case", ["settle_garbled.txt", "settle_no_edge.txt"])
def test_bad_files_fail(tmp_path, monkeypatch, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "settle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        settle.measure()


def test_post_script_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.settle"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_ns" not in done.stdout
