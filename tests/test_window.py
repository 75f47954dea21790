import os
import subprocess
import sys

import numpy as np
import pytest

from measure import waves, window

VDD = 1.2
VHI = VDD * 10 / 12
VLO = VDD * 8 / 12
PERIOD = 5e-9
STROBE_AT = 1.0e-9
LATCH_AT = 150e-12
# above VHI, below VHI, above VLO, below VLO
LEVELS = [VHI + 0.05, VHI - 0.05, VLO + 0.05, VLO - 0.05]
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def healthy(column, step, rotation):
    level = LEVELS[(column // 4 + rotation) % 4]
    return level > (VHI if step == "upper" else VLO)


def synthetic(decide=healthy, kick=None, levels=LEVELS, rotations=4, sample=None, ref_shift=0.0):
    """Upper reads then lower reads, one a cycle; kick(column, step, rotation) moves RBL against ref_sample."""
    steps = [("upper", r) for r in range(rotations)] + [("lower", r) for r in range(rotations)]
    time = np.arange(0.0, (len(steps) + 2) * PERIOD, 10e-12)
    zero = np.zeros_like(time)
    data = {"time": time, "v(clk)": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0),
            "v(strobe)": zero.copy(), "v(ref)": zero.copy(), "v(tm)": zero + VDD,
            "v(refsel)": zero.copy(), "v(pval)": zero.copy(), "v(vdd)": zero + VDD}
    for column in range(window.COLUMNS):
        for name in ("rbl", "q"):
            data[f"v({name}{column})"] = zero.copy()
        data[f"v(xc{column}.ref_sample)"] = zero.copy()
        data[f"v(xc{column}.x1)"] = zero + VDD
        data[f"v(xc{column}.x2)"] = zero + VDD
    bits = {}
    for index, (step, rotation) in enumerate(steps):
        edge = (index + 1) * PERIOD
        cycle = (time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)
        up, down = edge + STROBE_AT, edge + PERIOD / 2
        reference = (VHI if step == "upper" else VLO) + ref_shift
        data["v(ref)"][cycle] = reference
        data["v(refsel)"][cycle] = VDD if step == "upper" else 0.0
        data["v(pval)"][cycle] = 0.0 if step == "upper" else VDD
        data["v(strobe)"] += ramp(time, up, 0.0, VDD) * (time < down)
        for column in range(window.COLUMNS):
            level = levels[(column // 4 + rotation) % 4]
            shift = kick(column, step, rotation) if kick else 0.0
            data[f"v(rbl{column})"][cycle] = level + shift * (time[cycle] > up)
            data[f"v(xc{column}.ref_sample)"][cycle] = reference + (sample(column, step, rotation) if sample else 0.0)
            bit = decide(column, step, rotation)
            output = data[f"v(xc{column}.x1)" if bit else f"v(xc{column}.x2)"]
            output -= ramp(time, up + LATCH_AT, 0.0, VDD) * (time < down)
            previous = bits.get(column, False)
            if bit != previous:
                start, end = (0.0, VDD) if bit else (VDD, 0.0)
                later = time >= up
                data[f"v(q{column})"][later] = ramp(time[later], up + 0.3e-9, start, end)
            bits[column] = bit
    return data


def test_ref_less_its_tap_at_each_read():
    errors = window.ref_errors(synthetic(ref_shift=-0.002))
    assert len(errors) == 8
    assert errors == pytest.approx([-0.002] * 8, abs=1e-6)


def test_ref_error_follows_the_selected_tap():
    data = synthetic()
    lower = data["v(refsel)"] < VDD / 2
    data["v(ref)"][lower] += 0.004
    errors = window.ref_errors(data)
    assert errors[:4] == pytest.approx([0.0] * 4, abs=1e-6)
    assert errors[4:] == pytest.approx([0.004] * 4, abs=1e-6)
    data["v(refsel)"] = VDD - data["v(refsel)"]
    swapped = window.ref_errors(data)
    assert swapped[0] == pytest.approx(VHI - VLO, abs=1e-6)


def test_ref_errors_without_a_strobe_fail():
    data = synthetic()
    data["v(strobe)"][:] = 0.0
    with pytest.raises(waves.MeasureError):
        window.ref_errors(data)


def test_healthy_run_counts_64_and_the_nominal_margin():
    figures = window.measure_window(synthetic())
    assert figures["correct"] == 64
    assert figures["margin_mv"] == pytest.approx(50.0, abs=0.1)


def test_each_wrong_bit_costs_one_result():
    def stuck_upper(column, step, rotation):
        return 1 if (column == 5 and step == "upper") else healthy(column, step, rotation)
    # column 5 reads U = 1 in all four rotations; one of them is the level above VHI
    assert window.measure_window(synthetic(stuck_upper))["correct"] == 61

    def stuck_lower(column, step, rotation):
        return 0 if (column in (0, 15) and step == "lower") else healthy(column, step, rotation)
    # three of each column's levels lie above VLO
    assert window.measure_window(synthetic(stuck_lower))["correct"] == 58


def test_worst_margin_is_taken_on_either_step():
    def upper_kick(column, step, rotation):
        # column 3 reads VHI - 50 mV in rotation 1; pulling RBL up eats its margin
        return 0.012 if (column, step, rotation) == (3, "upper", 1) else 0.0
    assert window.measure_window(synthetic(kick=upper_kick))["margin_mv"] == pytest.approx(38.0, abs=0.1)

    def lower_kick(column, step, rotation):
        # column 9 reads VLO + 50 mV in rotation 0; pulling RBL down eats its margin
        big = -0.021 if (column, step, rotation) == (9, "lower", 0) else 0.0
        small = 0.004 if (column, step, rotation) == (3, "upper", 1) else 0.0
        return big + small
    assert window.measure_window(synthetic(kick=lower_kick))["margin_mv"] == pytest.approx(29.0, abs=0.1)


def test_level_error_is_the_worst_of_either_sign():
    figures = window.measure_window(synthetic())
    assert figures["level_error_mv"] == pytest.approx(0.0, abs=0.01)
    high = [VHI + 0.0515, VHI - 0.05, VLO + 0.05, VLO - 0.0508]
    assert window.measure_window(synthetic(levels=high))["level_error_mv"] == pytest.approx(1.5, abs=0.01)
    low = [VHI + 0.0508, VHI - 0.05, VLO + 0.05, VLO - 0.0515]
    assert window.measure_window(synthetic(levels=low))["level_error_mv"] == pytest.approx(-1.5, abs=0.01)


def test_reference_error_is_not_a_level_error():
    figures = window.measure_window(synthetic(ref_shift=-0.004))
    assert figures["level_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(46.0, abs=0.1)


def test_sampled_reference_error_is_the_worst_of_either_sign():
    def drift(column, step, rotation):
        return {(2, "upper", 0): -0.0031, (11, "lower", 3): 0.0012}.get((column, step, rotation), 0.0)
    assert window.measure_window(synthetic(sample=drift))["ref_sample_error_mv"] == pytest.approx(-3.1, abs=0.01)

    def other(column, step, rotation):
        return {(2, "upper", 0): 0.0012, (11, "lower", 3): 0.0031}.get((column, step, rotation), 0.0)
    assert window.measure_window(synthetic(sample=other))["ref_sample_error_mv"] == pytest.approx(3.1, abs=0.01)


def test_levels_too_near_a_reference_fail():
    near = [VHI + 0.05, VHI - 0.01, VLO + 0.05, VLO - 0.05]
    with pytest.raises(waves.MeasureError, match="from REF"):
        window.measure_window(synthetic(levels=near))


def test_missing_rotation_fails():
    with pytest.raises(waves.MeasureError, match="saw codes"):
        window.measure_window(synthetic(rotations=3))


def test_missing_vector_fails():
    data = synthetic()
    del data["v(q7)"]
    with pytest.raises(waves.MeasureError):
        window.measure_window(data)


def test_garbled_file_fails_the_post_script(tmp_path):
    os.symlink(os.path.join(CASES, "window_garbled.txt"), tmp_path / "window.txt")
    done = subprocess.run([sys.executable, "-m", "measure.window"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "measure error" in done.stderr


def test_missing_file_fails_the_post_script(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.window"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
