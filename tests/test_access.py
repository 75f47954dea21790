import numpy as np
import pytest

from measure import access, pattern, waves

VDD = 1.2


def synthetic(delays_ns):
    """Q follows each timed read after its own delay."""
    time = np.arange(0.0, pattern.access_stop_ns(), 0.01) * 1e-9
    clock = np.zeros_like(time)
    output = np.zeros_like(time)
    timed = pattern.access_timed_cycles()
    for index, cycle in enumerate(pattern.access_cycles()):
        edge = pattern.edge_ns(index) * 1e-9
        clock += VDD * ((time >= edge) & (time < edge + 2.5e-9))
        if cycle["read"] is None:
            continue
        delay = delays_ns[timed.index(index)] if index in timed else 1.0
        output[time >= edge + delay * 1e-9] = VDD * cycle["read"][1]
    return {"time": time, "v(clk)": clock, "v(vddm)": np.full_like(time, VDD), "v(q)": output}


def test_worst_delay_is_taken_in_either_order():
    assert access.measure_access(synthetic([1.2, 2.4, 1.0]))["access_ns"] == pytest.approx(2.4, abs=0.02)
    assert access.measure_access(synthetic([2.4, 1.2, 1.0]))["access_ns"] == pytest.approx(2.4, abs=0.02)


def test_known_delay():
    assert access.measure_access(synthetic([1.5, 1.5, 1.5]))["access_ns"] == pytest.approx(1.5, abs=0.02)


def test_wrong_data_fails():
    data = synthetic([1.5, 1.5, 1.5])
    data["v(q)"] = np.zeros_like(data["v(q)"])
    with pytest.raises(waves.MeasureError):
        access.measure_access(data)


def test_missing_vector_fails():
    data = synthetic([1.5, 1.5, 1.5])
    del data["v(clk)"]
    with pytest.raises(waves.MeasureError):
        access.measure_access(data)
