import numpy as np
import pytest

from measure import MeasureError
from measure.compression import p1db

GAIN_DB = 10.0


def bent(pin):
    """Flat gain up to -10 dBm, then 0.4 dB less per dB, so 1 dB down at -7.5 dBm."""
    return pin + GAIN_DB - 0.4 * np.clip(pin + 10.0, 0.0, None)


def test_piecewise_curve():
    pin = np.arange(-20.0, 1.0, 1.0)
    assert p1db(pin, bent(pin)) == pytest.approx(-7.5, abs=1e-9)


def test_soft_limiter_curve():
    saturation_dbm = 5.0
    pin = np.arange(-30.0, 10.01, 0.25)
    drive = 10 ** ((pin - saturation_dbm) / 10)
    pout = pin + GAIN_DB - 10 * np.log10(1 + drive ** 2)
    expected = saturation_dbm + 5 * np.log10(10 ** 0.1 - 1)
    assert p1db(pin, pout) == pytest.approx(expected, abs=0.01)


def test_small_signal_gain_from_lowest_two_points():
    pin = np.arange(-20.0, 1.0, 1.0)
    pout = bent(pin)
    pout[:2] += np.array([0.2, -0.2])
    assert p1db(pin, pout) == pytest.approx(-7.5, abs=1e-9)


def test_never_compresses_raises():
    pin = np.arange(-20.0, 1.0, 1.0)
    with pytest.raises(MeasureError, match="not reached within the sweep up to 0 dBm"):
        p1db(pin, pin + GAIN_DB - 0.02 * (pin + 20.0))


def test_swapped_powers_raise():
    pin = np.arange(-20.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        p1db(bent(pin), pin)


@pytest.mark.parametrize("pin, pout", [
    ([-20.0, -10.0, -15.0, 0.0], [-10.0, 0.0, -5.0, 5.0]),
    ([-20.0, -10.0, -10.0, 0.0], [-10.0, 0.0, 0.0, 5.0]),
    ([-20.0, -10.0, np.nan, 0.0], [-10.0, 0.0, 5.0, 5.0]),
    ([-20.0, -10.0, 0.0], [-10.0, 0.0]),
    ([-20.0, -10.0], [-10.0, -2.0]),
    ([], []),
    ([-20.0, -19.0, -18.0, -17.0], [-10.0, -7.0, -7.5, -8.0]),
])
def test_bad_sweeps_raise(pin, pout):
    with pytest.raises(MeasureError):
        p1db(pin, pout)
