"""Carrier phase and amplitude demodulation of transient waveforms."""

import numpy as np

from measure.common import (MeasureError, by_state, finite_array, finite_number, increasing,
                            whole_number, wrap_deg)

MIN_POINTS_PER_PERIOD = 20
STATES = tuple(range(8))
STEP_DEG = 45.0


def _waveforms(time, signal, reference):
    time = finite_array(time, "time", ndim=1)
    signal = finite_array(signal, "signal", ndim=1)
    reference = finite_array(reference, "reference", ndim=1)
    if not time.size == signal.size == reference.size:
        raise MeasureError(f"demod: lengths differ (time {time.size}, signal {signal.size}, "
                           f"reference {reference.size})")
    increasing(time, "time", strict=False)

    # ngspice repeats a time point at some breakpoints, so the first sample of each is kept
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], signal[keep], reference[keep]


def _phasors(time, signal, reference, frequency, window_periods, step_periods, points_per_period):
    time, signal, reference = _waveforms(time, signal, reference)
    frequency = finite_number(frequency, "carrier frequency")
    if frequency <= 0:
        raise MeasureError(f"demod: carrier frequency must be positive, got {frequency:g}")
    window_periods = whole_number(window_periods, "window_periods", 1)
    step_periods = whole_number(step_periods, "step_periods", 1)
    points_per_period = whole_number(points_per_period, "points_per_period", MIN_POINTS_PER_PERIOD)

    period = 1.0 / frequency
    coarsest = np.diff(time).max() if time.size > 1 else np.inf
    if coarsest > period / MIN_POINTS_PER_PERIOD * (1 + 1e-9):
        raise MeasureError(f"demod: time step of {coarsest:g} s is coarser than "
                           f"{MIN_POINTS_PER_PERIOD} points a carrier period ({period:g} s)")

    # uniform grid, whole periods a window
    spacing = period / points_per_period
    count = int(np.floor((time[-1] - time[0]) / spacing + 1e-9)) + 1
    window = window_periods * points_per_period
    if count < window:
        raise MeasureError(f"demod: record of {time[-1] - time[0]:g} s is shorter than one window "
                           f"of {window_periods} periods")
    grid = time[0] + spacing * np.arange(count)
    carrier = np.exp(-2j * np.pi * frequency * grid)

    starts = np.arange(0, count - window + 1, step_periods * points_per_period)
    phasors = []
    for wave in (signal, reference):
        total = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, wave) * carrier)))
        phasors.append((total[starts + window] - total[starts]) * 2.0 / window)
    centres = grid[starts] + 0.5 * (window - 1) * spacing

    size = np.abs(phasors[1])
    if size.max() == 0 or size.min() < 1e-9 * size.max():
        index = int(np.argmin(size))
        raise MeasureError(f"demod: reference carrier missing near {centres[index]:g} s")
    return centres, phasors[0], phasors[1]


def phase_track(time, signal, reference, frequency, window_periods=4, step_periods=1,
                points_per_period=32):
    """Phase (deg) of signal relative to reference at the carrier, positive when signal leads."""
    centres, signal_phasor, reference_phasor = _phasors(
        time, signal, reference, frequency, window_periods, step_periods, points_per_period)
    return centres, np.degrees(np.angle(signal_phasor * np.conj(reference_phasor)))


def amplitude_track(time, signal, reference, frequency, window_periods=4, step_periods=1,
                    points_per_period=32):
    """Carrier amplitude of signal over that of reference."""
    centres, signal_phasor, reference_phasor = _phasors(
        time, signal, reference, frequency, window_periods, step_periods, points_per_period)
    return centres, np.abs(signal_phasor) / np.abs(reference_phasor)


def _track(time, phase):
    time = finite_array(time, "time", ndim=1)
    phase = finite_array(phase, "phase", ndim=1)
    if time.size != phase.size:
        raise MeasureError(f"settle: {time.size} times against {phase.size} phases")
    increasing(time, "time")
    return time, phase


def circular_mean(phase_deg):
    """Mean direction of angles in degrees."""
    phase = finite_array(phase_deg, "phase")
    resultant = np.mean(np.exp(1j * np.radians(phase)))
    if abs(resultant) < 1e-6:
        raise MeasureError("circular mean undefined: the angles cancel")
    return float(np.degrees(np.angle(resultant)))


def final_phase(time, phase, t_end, final_window):
    """Circular mean of the phase over the final_window that ends at t_end."""
    time, phase = _track(time, phase)
    t_end = finite_number(t_end, "t_end")
    final_window = finite_number(final_window, "final_window")
    if final_window <= 0:
        raise MeasureError(f"final_window must be positive, got {final_window:g}")
    inside = (time > t_end - final_window) & (time <= t_end)
    if not inside.any():
        raise MeasureError(f"no phase sample from {t_end - final_window:g} to {t_end:g} s")
    return circular_mean(phase[inside])


def settle_time(time, phase, t_change, t_end, tolerance_deg=2.0, *, final_window):
    """Time from t_change until the phase enters and stays within tolerance of its final value."""
    time, phase = _track(time, phase)
    t_change = finite_number(t_change, "t_change")
    t_end = finite_number(t_end, "t_end")
    tolerance = finite_number(tolerance_deg, "tolerance_deg")
    if tolerance <= 0:
        raise MeasureError(f"tolerance_deg must be positive, got {tolerance:g}")
    final = final_phase(time, phase, t_end, final_window)
    final_start = t_end - final_window
    if final_start <= t_change:
        raise MeasureError(f"settle: final window starts at {final_start:g} s, "
                           f"not after the change at {t_change:g} s")

    after = (time > t_change) & (time <= t_end)
    times = time[after]
    error = np.abs(wrap_deg(phase[after] - final))
    outside = np.nonzero(error > tolerance)[0]

    # a change that never moves the phase means the word did not reach the cells
    if outside.size == 0:
        raise MeasureError(f"settle: the phase never left {tolerance:g} deg of its final value "
                           f"after {t_change:g} s, so no change was seen")
    last = int(outside[-1])
    if times[last] >= final_start:
        raise MeasureError(f"settle: phase not settled within {tolerance:g} deg before the final "
                           f"window ({error[last]:.3g} deg off at {times[last]:g} s)")

    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_change)


def classify_states(phase_by_state):
    """Counts of the words within half and a quarter of an LSB of 45k, relative to word 0."""
    phases = finite_array(by_state(phase_by_state, "final phases", STATES), "final phases", ndim=1)
    ideal = STEP_DEG * np.array(STATES, dtype=float)
    error = np.abs(wrap_deg(phases - phases[0] - ideal))
    return int(np.sum(error < STEP_DEG / 2)), int(np.sum(error < STEP_DEG / 4))
