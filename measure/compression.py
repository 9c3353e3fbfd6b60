"""Input 1 dB compression point from a power sweep."""

import numpy as np

from measure.common import MeasureError, finite_array, increasing

COMPRESSION_DB = 1.0


def p1db(pin_dbm, pout_dbm):
    """Input power (dBm) at which the gain has fallen 1 dB below its small-signal value."""
    pin = finite_array(pin_dbm, "pin", ndim=1)
    pout = finite_array(pout_dbm, "pout", ndim=1)
    if pin.size != pout.size:
        raise MeasureError(f"p1db: {pin.size} input powers against {pout.size} output powers")
    if pin.size < 3:
        raise MeasureError(f"p1db: a sweep needs at least 3 points, got {pin.size}")
    increasing(pin, "pin")

    gain = pout - pin
    small_signal = gain[:2].mean()
    compression = small_signal - gain
    reached = np.nonzero(compression >= COMPRESSION_DB)[0]
    if reached.size == 0:
        raise MeasureError(
            f"p1db: 1 dB compression not reached within the sweep up to {pin[-1]:g} dBm "
            f"(largest {compression.max():.3g} dB)")
    index = int(reached[0])
    if index < 2:
        raise MeasureError("p1db: the two lowest points differ by 2 dB or more in gain, "
                           "so the small-signal gain is undefined")

    # linear interpolation of compression between the bracketing points
    below, above = compression[index - 1], compression[index]
    fraction = (COMPRESSION_DB - below) / (above - below)
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def tone_amplitude(time, signal, frequency, points_per_period=32):
    """Peak amplitude of the signal's component at the frequency, over the whole periods of the record."""
    time = finite_array(time, "time", ndim=1)
    signal = finite_array(signal, "signal", ndim=1)
    if time.size != signal.size:
        raise MeasureError(f"tone_amplitude: {time.size} times against {signal.size} values")
    increasing(time, "time")
    periods = int(np.floor((time[-1] - time[0]) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"tone_amplitude: the record is shorter than one period of {frequency:g} Hz")
    grid = time[0] + np.arange(periods * points_per_period) / (points_per_period * frequency)
    values = np.interp(grid, time, signal)
    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * grid))))
