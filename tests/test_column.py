import os
import subprocess
import sys

import numpy as np
import pytest

from measure import column, waves

VDD = 1.2
REF = 0.9
STROBES = (50.8e-9, 55.8e-9)
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ramp(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def synthetic(delays=(0.4e-9, 0.6e-9), bits=(1, 0), levels=(1.15, 0.5)):
    """Two reads in the bench's order; Q moves to each bit a delay after its strobe."""
    time = np.arange(45e-9, 60e-9, 10e-12)
    strobe = np.zeros_like(time)
    rbl = np.full_like(time, VDD)
    q = np.zeros_like(time)
    for at, delay, bit, level in zip(STROBES, delays, bits, levels):
        strobe += ramp(time, at - 25e-12, 0.0, VDD) - ramp(time, at + 1.25e-9, 0.0, VDD)
        rbl = np.where((time > at - 0.7e-9) & (time < at + 1.3e-9), level, rbl)
        q = np.where(time >= at, ramp(time, at + delay - 25e-12, q[np.searchsorted(time, at) - 1], bit * VDD), q)
    return {"time": time, "v(strobe)": strobe, "v(rbl)": rbl, "v(ref)": np.full_like(time, REF), "v(q)": q}


def test_two_reads_and_the_slower_delay():
    figures = column.measure_waves(synthetic())
    assert figures["bits_ok"] == 2
    assert figures["strobe_q_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["read1_margin_mv"] == pytest.approx(250, abs=2)
    assert figures["read0_margin_mv"] == pytest.approx(400, abs=2)


def test_slower_read_first():
    figures = column.measure_waves(synthetic(delays=(0.9e-9, 0.3e-9)))
    assert figures["strobe_q_ns"] == pytest.approx(0.9, abs=0.02)


def test_wrong_read_is_not_counted():
    figures = column.measure_waves(synthetic(bits=(1, 1)))
    assert figures["bits_ok"] == 1
    assert figures["strobe_q_ns"] == pytest.approx(0.4, abs=0.02)


def test_late_q_counts_until_the_access_limit():
    figures = column.measure_waves(synthetic(delays=(2.0e-9, 0.3e-9)))
    assert figures["bits_ok"] == 2
    assert figures["strobe_q_ns"] == pytest.approx(2.0, abs=0.02)
    figures = column.measure_waves(synthetic(delays=(3.0e-9, 0.3e-9)))
    assert figures["bits_ok"] == 1


def test_bitline_on_the_wrong_side_gives_negative_margin():
    figures = column.measure_waves(synthetic(levels=(0.85, 0.95)))
    assert figures["read1_margin_mv"] == pytest.approx(-50, abs=2)
    assert figures["read0_margin_mv"] == pytest.approx(-50, abs=2)


def test_no_correct_read_fails():
    with pytest.raises(waves.MeasureError):
        column.measure_waves(synthetic(bits=(0, 1)))


def test_missing_strobe_fails():
    data = synthetic()
    data["v(strobe)"] = np.minimum(data["v(strobe)"], VDD * (data["time"] < 53e-9))
    with pytest.raises(waves.MeasureError):
        column.measure_waves(data)


def test_missing_vector_fails():
    data = synthetic()
    del data["v(q)"]
    with pytest.raises(waves.MeasureError):
        column.measure_waves(data)


def test_garbled_file_fails_the_post_script(tmp_path):
    os.symlink(os.path.join(CASES, "column_garbled.txt"), tmp_path / "column.txt")
    done = subprocess.run([sys.executable, "-m", "measure.column"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "measure error" in done.stderr


def test_missing_file_fails_the_post_script(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.column"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
