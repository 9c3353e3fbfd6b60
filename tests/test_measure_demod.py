import numpy as np
import pytest

from measure import MeasureError, wrap_deg
from measure.demod import (amplitude_track, circular_mean, classify_states, final_phase,
                           phase_track, settle_time)

CARRIER_HZ = 10e9
PERIOD_S = 1 / CARRIER_HZ
WINDOW_PERIODS = 4
WINDOW_S = WINDOW_PERIODS * PERIOD_S
T_CHANGE = 5e-9
T_STEP = 8e-9
T_END = 20e-9
BASE_DEG = 30.0


def spice_grid(end=T_END, largest=4.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, largest, size=int(end / 1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def carrier(time, phase_deg, amplitude=1.0):
    return amplitude * np.cos(2 * np.pi * CARRIER_HZ * time + np.radians(phase_deg))


def stepped(time, step_deg, tau=0.0):
    phase = np.full(time.shape, BASE_DEG)
    after = time > T_STEP
    if tau == 0:
        phase[after] += step_deg
    else:
        phase[after] += step_deg * (1 - np.exp(-(time[after] - T_STEP) / tau))
    return phase


def waveforms(step_deg, tau=0.0):
    time = spice_grid()
    reference = carrier(time, 0.0)
    signal = 0.6 + carrier(time, stepped(time, step_deg, tau), 0.5)
    signal += 0.05 * np.cos(3 * 2 * np.pi * CARRIER_HZ * time)
    return time, signal, reference


# phase track

@pytest.mark.parametrize("step_deg", [45.0, -45.0])
def test_phase_track_sign_and_value(step_deg):
    time, signal, reference = waveforms(step_deg)
    centres, phase = phase_track(time, signal, reference, CARRIER_HZ, window_periods=WINDOW_PERIODS)
    before = centres < T_STEP - WINDOW_S
    after = centres > T_STEP + WINDOW_S
    assert np.allclose(phase[before], BASE_DEG, atol=0.1)
    assert np.allclose(phase[after], BASE_DEG + step_deg, atol=0.1)


def test_phase_track_centres_and_spacing():
    time, signal, reference = waveforms(45.0)
    centres, _ = phase_track(time, signal, reference, CARRIER_HZ, window_periods=WINDOW_PERIODS,
                             step_periods=2)
    assert np.allclose(np.diff(centres), 2 * PERIOD_S)
    assert centres[0] == pytest.approx(0.5 * WINDOW_S, rel=0.02)


def test_amplitude_track_ratio():
    time = spice_grid()
    reference = carrier(time, 0.0, 2.0)
    signal = carrier(time, 10.0, np.where(time > T_STEP, 0.25, 1.0))
    centres, ratio = amplitude_track(time, signal, reference, CARRIER_HZ)
    assert np.allclose(ratio[centres < T_STEP - WINDOW_S], 0.5, rtol=1e-3)
    assert np.allclose(ratio[centres > T_STEP + WINDOW_S], 0.125, rtol=1e-3)


# settling

@pytest.mark.parametrize("step_deg", [45.0, -45.0])
def test_settle_time_of_a_jump(step_deg):
    time, signal, reference = waveforms(step_deg)
    centres, phase = phase_track(time, signal, reference, CARRIER_HZ, window_periods=WINDOW_PERIODS)
    settle = settle_time(centres, phase, T_CHANGE, T_END, final_window=2e-9)
    assert abs(settle - (T_STEP - T_CHANGE)) <= WINDOW_S

    # a jump is seen as a ramp across one window, centred on the jump
    ramp = T_STEP - T_CHANGE + WINDOW_S * (0.5 - 2.0 / abs(step_deg))
    assert settle == pytest.approx(ramp, abs=0.02e-9)


@pytest.mark.parametrize("step_deg", [90.0, -90.0])
def test_settle_time_of_an_exponential(step_deg):
    tau = 1e-9
    time, signal, reference = waveforms(step_deg, tau)
    centres, phase = phase_track(time, signal, reference, CARRIER_HZ, window_periods=WINDOW_PERIODS)
    settle = settle_time(centres, phase, T_CHANGE, T_END, tolerance_deg=2.0, final_window=1e-9)
    expected = T_STEP - T_CHANGE + tau * np.log(90.0 / 2.0)
    assert settle == pytest.approx(expected, abs=0.05e-9)
    assert final_phase(centres, phase, T_END, 1e-9) == pytest.approx(BASE_DEG + step_deg, abs=0.05)


def test_settle_tolerance_scales():
    tau = 1e-9
    time = np.linspace(0, T_END, 4001)
    phase = stepped(time, 90.0, tau)
    loose = settle_time(time, phase, T_CHANGE, T_END, tolerance_deg=4.0, final_window=1e-9)
    tight = settle_time(time, phase, T_CHANGE, T_END, tolerance_deg=2.0, final_window=1e-9)
    assert tight - loose == pytest.approx(tau * np.log(2.0), abs=0.01e-9)


def test_settle_across_the_wrap():
    time = np.linspace(0, T_END, 2001)
    phase = np.where(time > T_STEP, -170.0, 150.0)
    settle = settle_time(time, phase, T_CHANGE, T_END, final_window=2e-9)
    assert settle == pytest.approx(T_STEP - T_CHANGE, abs=0.01e-9)


def test_never_settles_raises():
    time = np.linspace(0, T_END, 2001)
    ramp = BASE_DEG + 5.0 * time / 1e-9
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, ramp, T_CHANGE, T_END, final_window=2e-9)
    late = np.where(time > 19e-9, 60.0, BASE_DEG)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, late, T_CHANGE, T_END, final_window=2e-9)


def test_no_change_raises():
    time = np.linspace(0, T_END, 2001)
    with pytest.raises(MeasureError, match="no change"):
        settle_time(time, np.full(time.shape, BASE_DEG), T_CHANGE, T_END, final_window=2e-9)


def test_settle_bad_windows_raise():
    time = np.linspace(0, T_END, 2001)
    phase = stepped(time, 45.0)
    with pytest.raises(MeasureError, match="final window"):
        settle_time(time, phase, T_CHANGE, T_END, final_window=16e-9)
    with pytest.raises(MeasureError):
        settle_time(time, phase, T_CHANGE, T_END, final_window=0.0)
    with pytest.raises(MeasureError, match="no phase sample"):
        settle_time(time, phase, T_CHANGE, 30e-9, final_window=1e-9)
    garbled = phase.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settle_time(time, garbled, T_CHANGE, T_END, final_window=2e-9)


def test_circular_mean_across_wrap():
    assert wrap_deg(circular_mean([179.0, -179.0, 178.0, -178.0]) - 180.0) == pytest.approx(0.0, abs=1e-9)
    assert circular_mean([10.0, 20.0]) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        circular_mean([0.0, 180.0])


# input faults

def test_demod_input_faults_raise():
    time, signal, reference = waveforms(45.0)
    with pytest.raises(MeasureError, match="coarser"):
        coarse = spice_grid(largest=7e-12)
        phase_track(coarse, carrier(coarse, 0.0), carrier(coarse, 0.0), CARRIER_HZ)
    with pytest.raises(MeasureError, match="lengths differ"):
        phase_track(time, signal[:-1], reference, CARRIER_HZ)
    with pytest.raises(MeasureError, match="not increasing"):
        phase_track(time[::-1], signal, reference, CARRIER_HZ)
    with pytest.raises(MeasureError, match="reference carrier missing"):
        phase_track(time, signal, np.zeros_like(reference), CARRIER_HZ)
    with pytest.raises(MeasureError, match="shorter than one window"):
        phase_track(time[:50], signal[:50], reference[:50], CARRIER_HZ)
    with pytest.raises(MeasureError, match="integer"):
        phase_track(time, signal, reference, CARRIER_HZ, window_periods=2.5)
    with pytest.raises(MeasureError, match="at least 20"):
        phase_track(time, signal, reference, CARRIER_HZ, points_per_period=16)
    with pytest.raises(MeasureError, match="positive"):
        phase_track(time, signal, reference, -CARRIER_HZ)
    broken = signal.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        amplitude_track(time, broken, reference, CARRIER_HZ)


def test_repeated_time_points_are_dropped():
    time, signal, reference = waveforms(45.0)
    doubled = np.insert(time, 500, time[500])
    centres, phase = phase_track(doubled, np.insert(signal, 500, signal[500]),
                                 np.insert(reference, 500, reference[500]), CARRIER_HZ)
    assert phase[0] == pytest.approx(BASE_DEG, abs=0.1)


# state classification

def test_classify_counts():
    errors = np.array([0.0, 10.0, -12.0, 23.0, -30.0, 5.0, 11.2, -11.3])
    phases = {state: 45.0 * state + errors[state] for state in range(8)}
    assert classify_states(phases) == (6, 4)


def test_classify_relative_to_word_zero_and_wrapped():
    errors = np.array([0.0, 10.0, -12.0, 23.0, -30.0, 5.0, 11.2, -11.3])
    phases = [float(((-100.0 + 45.0 * state + errors[state]) + 180) % 360 - 180) for state in range(8)]
    assert classify_states(phases) == (6, 4)


def test_classify_reversed_sign_fails_states():
    phases = [-45.0 * state for state in range(8)]
    assert classify_states(phases) == (2, 2)


def test_classify_bad_input_raises():
    with pytest.raises(MeasureError):
        classify_states([0.0] * 7)
    with pytest.raises(MeasureError):
        classify_states({state: 45.0 * state for state in range(1, 8)})
    with pytest.raises(MeasureError):
        classify_states([0.0, 45.0, float("nan"), 135.0, 180.0, 225.0, 270.0, 315.0])
