import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import waves, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def sweep(flip_at):
    drop = np.linspace(0.0, VDD, 1201)
    bitline = VDD - drop
    flipped = bitline < flip_at
    q = np.where(flipped, 0.02, VDD)
    qb = np.where(flipped, VDD, 0.12)
    return drop, bitline, q, qb


@pytest.mark.parametrize("flip_at", [0.35, 0.15])
def test_flip_level(flip_at):
    assert write.flip_level(*sweep(flip_at)) == pytest.approx(flip_at, abs=1.5e-3)


def test_first_flip_is_taken_from_the_top():
    drop, bitline, q, qb = sweep(0.3)
    # a glitch back to 1 below the flip must not move the answer
    q[bitline < 0.1], qb[bitline < 0.1] = VDD, 0.12
    q[-1], qb[-1] = 0.02, VDD
    assert write.flip_level(drop, bitline, q, qb) == pytest.approx(0.3, abs=1.5e-3)


def test_cell_that_starts_at_zero_fails():
    drop, bitline, q, qb = sweep(0.3)
    with pytest.raises(waves.MeasureError):
        write.flip_level(drop, bitline, qb, q)


def test_cell_that_never_flips_fails():
    drop, bitline, q, qb = sweep(-1.0)
    with pytest.raises(waves.MeasureError):
        write.flip_level(drop, bitline, q, qb)


def run_case(tmp_path, monkeypatch, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "write.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_post_script_figure(tmp_path, monkeypatch):
    # the flip lies between 300 mV and 290 mV, where q - qb goes from 1.05 V to -1.2 V
    run_case(tmp_path, monkeypatch, "write_flip.txt")
    assert write.measure()["margin_mv"] == pytest.approx(295.333, abs=0.01)


@pytest.mark.parametrize("case", ["write_no_flip.txt", "write_garbled.txt", None])
def test_post_script_fails_on_bad_input(tmp_path, monkeypatch, case):
    if case:
        run_case(tmp_path, monkeypatch, case)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        write.measure()
    result = subprocess.run([sys.executable, "-m", "measure.write"], cwd=ROOT, capture_output=True)
    assert result.returncode != 0
