import numpy as np
import pytest

from faitrim import design, trim


def synthetic(k0_gain=2.0e-4, pwl=(0.9e-6, 1.1e-6), c=-1.4e-4, b=-1.0e-5):
    return trim.Fit(1.2, b, c, k0_gain, pwl, design.START)


def readings(truth):
    temps = np.array(design.T_TRIM)
    return temps, [truth.predict(temps, *codes) for codes in trim.code_sets()]


def test_fit_recovers_the_curve():
    truth = synthetic()
    model = trim.fit(*readings(truth))
    for name in ("a", "b", "c", "k0_gain"):
        assert getattr(model, name) == pytest.approx(getattr(truth, name), rel=1e-6)
    assert model.pwl_gain == pytest.approx(truth.pwl_gain, rel=1e-6)


def test_choice_flattens_a_bowed_curve():
    truth = synthetic()
    codes, spread = trim.choose(trim.fit(*readings(truth)))
    grid = np.arange(-40, 126, 1.0)
    start = truth.predict(grid, *design.START)
    chosen = truth.predict(grid, *codes)
    assert spread == pytest.approx(np.ptp(chosen), rel=1e-6)
    assert np.ptp(chosen) < 0.4 * np.ptp(start)


def test_the_k0_step_sign_is_followed():
    # a curve that rises with temperature needs a lower K0 when K0 adds a positive PTAT slope,
    # and a higher one when the slope sign is swapped
    up = trim.choose(trim.fit(*readings(synthetic(b=+2e-5))))[0][0]
    down = trim.choose(trim.fit(*readings(synthetic(b=+2e-5, k0_gain=-2.0e-4))))[0][0]
    assert up < design.START[0] < down


@pytest.mark.parametrize("bad", [np.zeros((3, 3)), np.full((4, 3), np.nan)])
def test_fit_refuses_bad_readings(bad):
    with pytest.raises(ValueError):
        trim.fit(design.T_TRIM, bad)


def test_range_ends_are_flagged():
    assert trim.at_range_end((0, 16, 31)) == ["k0", "k2"]
    assert trim.at_range_end(design.START) == []
    assert trim.at_range_end((255, 16, 16)) == ["k0"]
