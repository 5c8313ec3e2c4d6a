import numpy as np
import pytest

from faitrim.measure import MeasureError, box_tc_ppm, largest, read_table, read_values, settle_time


def test_box_tc_known_answer():
    temps = np.linspace(-40, 125, 35)
    vref = 1.2 + 1.2e-3 * np.sin(np.pi * (temps + 40) / 165)
    # spread 1.2 mV over 165 K at about 1.2 V
    assert box_tc_ppm(temps, vref, nominal=1.2) == pytest.approx(1.2e-3 / (1.2 * 165) * 1e6, rel=1e-3)


def test_box_tc_is_order_free():
    temps = np.array([-40.0, 27.0, 125.0])
    vref = np.array([1.2000, 1.2010, 1.1995])
    assert box_tc_ppm(temps, vref) == pytest.approx(box_tc_ppm(temps[::-1], vref[::-1]))
    assert box_tc_ppm(temps, vref) == pytest.approx(1.5e-3 / (np.mean(vref) * 165) * 1e6)


@pytest.mark.parametrize("temps, vref", [([], []), ([27.0], [1.2]), ([27.0, 27.0], [1.2, 1.3]),
                                         ([0.0, 1.0], [1.2, float("nan")]), ([0.0, 1.0], [1.2])])
def test_box_tc_refuses_bad_input(temps, vref):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, vref)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 20001)
    start, tau = 10e-6, 4e-6
    wave = np.where(time < start, 0.0, 1.2 * (1 - np.exp(-(time - start) / tau)))
    # within 0.1 % after tau ln 1000
    assert settle_time(time, wave, start, 1e-3, final=1.2) == pytest.approx(tau * np.log(1000), rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 10e-6, 1001)
    wave = np.full_like(time, 1.2)
    wave[700] = 1.25
    assert settle_time(time, wave, 0.0, 1e-3) == pytest.approx(7.01e-6, rel=1e-3)


def test_settle_time_refuses_an_unsettled_wave():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settle_time(time, time, 0.0, 1e-3, final=2.0)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], time, 0.0, 1e-3)


def test_largest_in_both_orders():
    assert largest({"q1": 0.41, "q2": 0.52}) == ("q2", 0.52)
    assert largest({"q2": 0.52, "q1": 0.41}) == ("q2", 0.52)
    with pytest.raises(MeasureError):
        largest({})
    with pytest.raises(MeasureError):
        largest({"q1": float("nan"), "q2": 0.3})


def test_read_values_takes_the_last_and_skips_garbage():
    text = "vref = 1.1\nnoise\nvref = 1.2\nbad = x1\n  tc_ppm = 4.5e+00 \n"
    assert read_values(text) == {"vref": 1.2, "tc_ppm": 4.5}


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("-40 1.19 -40 0.4\n125 1.21 125 0.5\n")
    scale, (vref, vce) = read_table(path, 2)
    assert list(scale) == [-40, 125] and list(vce) == [0.4, 0.5]
    with pytest.raises(MeasureError):
        read_table(path, 3)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt", 1)
    (tmp_path / "garbled.txt").write_text("-40 1.19 x\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "garbled.txt", 1)
