import numpy as np
import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return str(path)


def ramp():
    time = np.linspace(0.0, 4e-9, 401)
    value = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.0, 1.2, 1.2, 0.0])
    return time, value


def test_rise_and_fall_are_told_apart():
    time, value = ramp()
    assert waves.crossing(time, value, 0.6, "rise") == pytest.approx(1.5e-9, rel=1e-3)
    assert waves.crossing(time, value, 0.6, "fall") == pytest.approx(3.5e-9, rel=1e-3)
    assert waves.crossing(time, value, 0.3, "rise") == pytest.approx(1.25e-9, rel=1e-3)


def test_window_limits_the_search():
    time, value = ramp()
    with pytest.raises(waves.MeasureError):
        waves.crossing(time, value, 0.6, "rise", after=2e-9)
    with pytest.raises(waves.MeasureError):
        waves.crossing(time, value, 0.6, "sideways")


def test_integral_of_known_pulse():
    time, value = ramp()
    assert waves.integral(time, value, 0.0, 4e-9) == pytest.approx(2.4e-9, rel=1e-3)
    assert waves.integral(time, value, 2e-9, 3e-9) == pytest.approx(1.2e-9, rel=1e-3)
    with pytest.raises(waves.MeasureError):
        waves.integral(time, value, 3e-9, 2e-9)


def test_value_at_interpolates_and_bounds():
    time, value = ramp()
    assert waves.value_at(time, value, 1.25e-9) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(waves.MeasureError):
        waves.value_at(time, value, 5e-9)


def test_load_reads_header(tmp_path):
    path = write(tmp_path, "time v(a) v(y)\n0 0 1.2\n1e-9 1.2 0\n")
    data = waves.load(path)
    assert list(data) == ["time", "v(a)", "v(y)"]
    assert data["v(y)"][1] == 0.0


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 0\n",
    "time v(a)\n0 0\n1e-9\n",
    "time v(a)\n0 0\n1e-9 x\n",
    "time v(a)\n1e-9 0\n0 1\n",
    "time v(a)\n0 0\n1e-9 nan\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(waves.MeasureError):
        waves.load(write(tmp_path, text))


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.load(str(tmp_path / "none.txt"))
    data = waves.load(write(tmp_path, "time v(a)\n0 0\n1e-9 1\n"))
    with pytest.raises(waves.MeasureError):
        waves.signal(data, "v(b)")


def test_report_refuses_missing_figure(capsys):
    waves.report({"a_mv": 12.5})
    assert capsys.readouterr().out == "a_mv = 12.5\n"
    with pytest.raises(waves.MeasureError):
        waves.report({"a_mv": float("nan")})


def test_flattened_inner_net_is_found_by_its_schematic_name():
    data = {"time": np.array([0.0, 1.0]), "v(xcol.xcmp_x1)": np.array([0.2, 0.4]),
            "v(xcol.xcmp.x2)": np.array([0.6, 0.8])}
    assert waves.signal(data, "v(xcol.xcmp.x1)")[1] == 0.4
    assert waves.signal(data, "v(xcol.xcmp.x2)")[0] == 0.6
    with pytest.raises(waves.MeasureError):
        waves.signal(data, "v(xcol.xcmp.x3)")
