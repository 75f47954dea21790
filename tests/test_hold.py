import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import butterfly, hold, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def inverter(x, threshold, low=0.0, gain=1000.0):
    return np.clip(VDD / 2 - gain * (x - threshold), low, VDD)


def forced():
    return np.linspace(0.0, VDD, 1201)


@pytest.mark.parametrize("left, right", [(0.5, 0.6), (0.6, 0.5)])
def test_lobes_of_sharp_inverters(left, right):
    x = forced()
    q0, q1 = butterfly.lobes(x, inverter(x, left), inverter(x, right))
    assert q0 == pytest.approx(min(left, VDD - right), abs=3e-3)
    assert q1 == pytest.approx(min(VDD - left, right), abs=3e-3)
    assert butterfly.margin(x, inverter(x, left), inverter(x, right)) == pytest.approx(0.5, abs=3e-3)


def test_raised_low_level_shrinks_both_lobes():
    x = forced()
    q0, q1 = butterfly.lobes(x, inverter(x, 0.5, low=0.2), inverter(x, 0.45, low=0.2))
    assert q0 == pytest.approx(0.3, abs=3e-3)
    assert q1 == pytest.approx(0.25, abs=3e-3)


def test_soft_inverter_loses_its_transition_width():
    # gain 4 about 0.6 V leaves the rails at 0.45 V and 0.75 V
    x = forced()
    assert butterfly.margin(x, inverter(x, 0.6, gain=4.0), inverter(x, 0.6, gain=4.0)) == pytest.approx(0.45, abs=2e-3)


def test_one_state_only_is_refused():
    x = forced()
    with pytest.raises(waves.MeasureError):
        butterfly.margin(x, inverter(x, 0.5, low=0.55), inverter(x, 0.5, low=0.55))


@pytest.mark.parametrize("left_low, right_low, expected", [(0.62, 0.0, -0.12), (0.0, 0.62, -0.12), (0.0, 0.7, -0.2)])
def test_lost_lobe_gives_a_negative_margin(left_low, right_low, expected):
    # one inverter cannot pull below left_low or right_low, so its vertical edge
    # lies that far past the other's 0.5 V edge and the q = 0 lobe is gone
    x = forced()
    a, b = inverter(x, 0.5, low=left_low), inverter(x, 0.5, low=right_low)
    with pytest.raises(waves.MeasureError):
        butterfly.lobes(x, a, b)
    assert butterfly.margin(x, a, b) == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("case", ["rising", "buffer", "short", "nan", "backwards"])
def test_garbled_curves_fail(case):
    x = forced()
    a, b = inverter(x, 0.5), inverter(x, 0.5)
    if case == "rising":
        a = VDD - a
    elif case == "buffer":
        a = 0.2 + 0.5 * x
    elif case == "short":
        b = b[:-1]
    elif case == "nan":
        a[300] = np.nan
    else:
        x = x[::-1]
    with pytest.raises(waves.MeasureError):
        butterfly.margin(x, a, b)


def run_folder(tmp_path, monkeypatch, hold_case, port_case):
    shutil.copy(os.path.join(CASES, hold_case), tmp_path / "hold.txt")
    if port_case:
        shutil.copy(os.path.join(CASES, port_case), tmp_path / "write_port.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_post_script_figures(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch, "hold_butterfly.txt", "hold_write_port.txt")
    figures = hold.measure()
    assert figures["margin_mv"] == pytest.approx(500.0, abs=6.0)
    assert figures["write_port_margin_mv"] == pytest.approx(300.0, abs=6.0)


@pytest.mark.parametrize("hold_case, port_case", [
    ("hold_butterfly.txt", None),
    ("hold_butterfly.txt", "hold_one_state.txt"),
    ("hold_garbled.txt", "hold_write_port.txt"),
])
def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, hold_case, port_case):
    run_folder(tmp_path, monkeypatch, hold_case, port_case)
    with pytest.raises(waves.MeasureError):
        hold.measure()
    result = subprocess.run([sys.executable, "-m", "measure.hold"], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
