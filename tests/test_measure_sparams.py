import os

import numpy as np
import pytest
import skrf

from measure import MeasureError, sparams, wrap_deg
from measure.sparams import (amplitude_rms, band, loss_worst, mixed_mode, mode_by_state,
                             phase_errors, phase_rms, read_s4p, read_states, return_worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")
STATE_FILES = [os.path.join(CASES, f"phase_k{state}.s4p") for state in range(8)]
GRID = np.array([8e9, 9e9, 10e9, 11e9, 12e9])


@pytest.fixture(scope="module")
def lattice():
    frequency, s_by_state = read_states(STATE_FILES)
    return frequency, {name: mode_by_state(s_by_state, name) for name in ("sdd21", "sdd11")}


def through(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def flat_states(points=3, gain_db=-3.0):
    return {state: through(np.full(points, gain_db), 45.0 * state - 70.0) for state in range(8)}


# reading

def test_read_states_grid_and_shape():
    frequency, s_by_state = read_states({state: path for state, path in enumerate(STATE_FILES)})
    assert np.allclose(frequency, GRID)
    assert sorted(s_by_state) == list(range(8))
    assert all(s.shape == (5, 4, 4) for s in s_by_state.values())


def test_missing_file_raises():
    with pytest.raises(MeasureError, match="no such file"):
        read_s4p(os.path.join(CASES, "absent.s4p"))


def test_truncated_file_raises():
    with pytest.raises(MeasureError):
        read_s4p(os.path.join(CASES, "truncated.s4p"))


def test_garbled_file_raises():
    with pytest.raises(MeasureError, match="unreadable"):
        read_s4p(os.path.join(CASES, "garbled.s4p"))


def test_row_dropped_file_raises(tmp_path):
    lines = open(STATE_FILES[0], encoding="utf-8").read().splitlines(keepends=True)
    path = tmp_path / "short.s4p"
    path.write_text("".join(lines[:-2]), encoding="utf-8")
    with pytest.raises(MeasureError):
        read_s4p(path)


def test_shifted_grid_raises():
    files = list(STATE_FILES)
    files[3] = os.path.join(CASES, "shifted_grid.s4p")
    with pytest.raises(MeasureError, match="grid differs"):
        read_states(files)


def test_seven_states_raise():
    with pytest.raises(MeasureError, match="expected 8"):
        read_states(STATE_FILES[:7])
    with pytest.raises(MeasureError, match="missing"):
        read_states({state: path for state, path in enumerate(STATE_FILES) if state != 5})


# mixed mode

def test_mixed_mode_matches_skrf():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID[:3], unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2)
    reference = network.s
    mine = mixed_mode(s)
    index = {"d": 0, "c": 2}
    for name, value in mine.items():
        row = index[name[1]] + int(name[3]) - 1
        column = index[name[2]] + int(name[4]) - 1
        assert np.allclose(value, reference[:, row, column], atol=1e-12), name


def test_mixed_mode_straight_and_crossed():
    straight = np.zeros((4, 4))
    straight[2, 0] = straight[3, 1] = straight[0, 2] = straight[1, 3] = 1.0
    crossed = np.zeros((4, 4))
    crossed[3, 0] = crossed[2, 1] = crossed[0, 3] = crossed[1, 2] = 1.0
    assert np.isclose(mixed_mode(straight)["sdd21"], 1.0)
    assert np.isclose(mixed_mode(straight)["scc21"], 1.0)
    assert np.isclose(mixed_mode(crossed)["sdd21"], -1.0)
    assert np.isclose(mixed_mode(crossed)["scc21"], 1.0)
    assert np.isclose(mixed_mode(crossed)["sdc21"], 0.0)


def test_mixed_mode_of_cases():
    frequency, s_by_state = read_states(STATE_FILES)
    modes = mixed_mode(s_by_state[2])
    assert np.allclose(modes["scc21"], 0.5 * np.exp(-1j * np.radians(30.0)))
    assert np.allclose(modes["sdc21"], 0.01j)
    assert np.allclose(modes["scd21"], 0.02)
    assert np.allclose(modes["sdd22"], 0.04)


def test_unknown_mode_raises():
    frequency, s_by_state = read_states(STATE_FILES)
    with pytest.raises(MeasureError, match="unknown mixed-mode"):
        mode_by_state(s_by_state, "sdd31")


def test_mixed_mode_bad_shape_and_nan():
    with pytest.raises(MeasureError):
        mixed_mode(np.zeros((3, 2, 2)))
    s = np.zeros((2, 4, 4), dtype=complex)
    s[1, 2, 0] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        mixed_mode(s)


# band

def test_band_edges_inclusive():
    assert band(GRID, 9e9, 11e9).tolist() == [False, True, True, True, False]
    assert band(GRID, 9e9 * (1 + 1e-12), 11e9 * (1 - 1e-12)).sum() == 3
    assert band(GRID, 9e9 * (1 + 1e-6), 11e9).sum() == 2


def test_band_empty_or_reversed_raises():
    with pytest.raises(MeasureError, match="no frequency point"):
        band(GRID, 12.5e9, 13e9)
    with pytest.raises(MeasureError, match="reversed"):
        band(GRID, 11e9, 9e9)


# figures of the synthetic lattice

def test_phase_rms_known_answer(lattice):
    frequency, modes = lattice
    assert phase_rms(modes["sdd21"], frequency, 9e9, 11e9) == pytest.approx((3.0, 10e9), abs=1e-9)
    assert phase_rms(modes["sdd21"], frequency, 8e9, 12e9) == pytest.approx((6.0, 8e9), abs=1e-9)


def test_phase_errors_sign(lattice):
    frequency, modes = lattice
    error = phase_errors(modes["sdd21"])
    assert np.allclose(error[:, 2], [0, 3, -3, 3, -3, 3, -3, 3], atol=1e-9)


def test_amplitude_rms_known_answer(lattice):
    frequency, modes = lattice
    assert amplitude_rms(modes["sdd21"], frequency, 9e9, 11e9) == pytest.approx((0.6, 11e9), abs=1e-9)


def test_loss_and_return_known_answer(lattice):
    frequency, modes = lattice
    loss = loss_worst(modes["sdd21"], frequency, 9e9, 11e9)
    assert (loss.value, loss.frequency) == pytest.approx((4.6, 11e9), abs=1e-9)
    assert loss.state in (1, 3, 5, 7)
    worst = return_worst(modes["sdd11"], frequency, 9e9, 11e9)
    assert worst == pytest.approx((20 * np.log10(0.2), 6, 9e9), abs=1e-9)
    outside = return_worst(modes["sdd11"], frequency, 10e9, 12e9)
    assert outside.value == pytest.approx(20 * np.log10(0.05), abs=1e-9)


# worst picks in both orders

@pytest.mark.parametrize("late", [False, True])
def test_phase_rms_picks_worst_frequency(late):
    errors = np.array([1.0, 4.0]) if late else np.array([4.0, 1.0])
    states = {state: through([-3.0, -3.0], 45.0 * state + (0.0 if state == 0 else errors))
              for state in range(8)}
    value, frequency = phase_rms(states, GRID[:2], 8e9, 9e9)
    assert value == pytest.approx(4.0, abs=1e-9)
    assert frequency == (9e9 if late else 8e9)


def test_phase_rms_wraps_across_180():
    states = {state: through([-3.0], 170.0 + 45.0 * state + 2.0 * (state > 0)) for state in range(8)}
    assert phase_rms(states, [10e9], 9e9, 11e9).value == pytest.approx(2.0, abs=1e-9)


def test_phase_rms_swapped_convention_is_large():
    states = {state: through([-3.0], -45.0 * state) for state in range(8)}
    assert phase_rms(states, [10e9], 9e9, 11e9).value > 90.0


@pytest.mark.parametrize("order", [(2, 6), (6, 2)])
def test_loss_worst_picks_state(order):
    heavy, light = order
    states = flat_states()
    states[heavy] = through([-3.0, -7.5, -3.0], 45.0 * heavy)
    states[light] = through([-5.0, -3.0, -3.0], 45.0 * light)
    assert loss_worst(states, GRID[:3], 8e9, 10e9) == pytest.approx((7.5, heavy, 9e9), abs=1e-9)


@pytest.mark.parametrize("order", [(1, 7), (7, 1)])
def test_return_worst_picks_state(order):
    high, low = order
    states = {state: np.full(3, 0.05 + 0j) for state in range(8)}
    states[high] = np.array([0.05, 0.05, 0.3])
    states[low] = np.array([0.2, 0.05, 0.05])
    assert return_worst(states, GRID[:3], 8e9, 10e9) == pytest.approx(
        (20 * np.log10(0.3), high, 10e9), abs=1e-9)


@pytest.mark.parametrize("late", [False, True])
def test_amplitude_rms_picks_worst_frequency(late):
    spread = np.array([0.2, 1.0]) if late else np.array([1.0, 0.2])
    states = {state: through(-4.0 + (1 if state % 2 else -1) * spread, 45.0 * state)
              for state in range(8)}
    value, frequency = amplitude_rms(states, GRID[:2], 8e9, 9e9)
    assert value == pytest.approx(1.0, abs=1e-9)
    assert frequency == (9e9 if late else 8e9)


# garbled state data

def test_state_data_errors_raise():
    states = flat_states()
    with pytest.raises(MeasureError, match="points against"):
        phase_rms(states, GRID[:4], 8e9, 12e9)
    short = dict(states)
    del short[7]
    with pytest.raises(MeasureError, match="missing"):
        loss_worst(short, GRID[:3], 8e9, 10e9)
    dark = dict(states)
    dark[4] = np.array([0.5, 0.0, 0.5])
    with pytest.raises(MeasureError, match="state 4 is zero"):
        phase_rms(dark, GRID[:3], 8e9, 10e9)
    bad = dict(states)
    bad[1] = np.array([0.5, np.nan, 0.5])
    with pytest.raises(MeasureError, match="non-finite"):
        amplitude_rms(bad, GRID[:3], 8e9, 10e9)


def test_wrap_range():
    assert np.allclose(wrap_deg([180.0, -180.0, 190.0, -190.0, 720.0]), [-180, -180, -170, 170, 0])


def test_wrong_port_impedance_raises(tmp_path):
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID[:2], unit="Hz"),
                           s=np.zeros((2, 4, 4)), z0=100)
    path = tmp_path / "hundred.s4p"
    network.write_touchstone(str(path), form="ri")
    with pytest.raises(MeasureError, match="not 50 ohm"):
        read_s4p(path)


def test_two_port_file_raises(tmp_path):
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID[:2], unit="Hz"),
                           s=np.zeros((2, 2, 2)), z0=50)
    path = tmp_path / "pair.s2p"
    network.write_touchstone(str(path), form="ri")
    with pytest.raises(MeasureError, match="expected 4 ports"):
        read_s4p(path)


# phase change between two supplies

@pytest.mark.parametrize("late", (False, True))
def test_phase_change_known_answer_and_worst_point(late):
    before = np.exp(1j * np.radians([10.0, 20.0, 30.0]))
    shift = [0.1, -0.4, 0.2] if late else [0.4, -0.1, 0.2]
    after = 0.5 * before * np.exp(1j * np.radians(shift))
    assert sparams.phase_change(before, after) == pytest.approx(0.4, rel=1e-9)
    assert sparams.phase_change(after, before) == pytest.approx(0.4, rel=1e-9)


def test_phase_change_wraps():
    before = np.exp(1j * np.radians([179.9]))
    after = np.exp(1j * np.radians([-179.9]))
    assert sparams.phase_change(before, after) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("before, after", [
    ([1, 1j], [1, 0]),
    ([1, 1j], [1]),
    ([1, np.nan], [1, 1]),
    ([], []),
])
def test_phase_change_bad_input(before, after):
    with pytest.raises(MeasureError):
        sparams.phase_change(np.array(before, dtype=complex), np.array(after, dtype=complex))


# phase relative to a reference response, over the supplies

def word_states(moves_deg=None, common_deg=0.0, gain=0.7):
    """Eight states at k x 45 deg on GRID, each moved by moves_deg[state] (deg, one per point or a number)."""
    moves_deg = moves_deg or {}
    return {state: gain * np.exp(1j * np.radians(45.0 * state - 70.0 + common_deg + np.asarray(moves_deg.get(state, 0.0))
                                                + np.zeros(GRID.size)))
            for state in range(8)}


@pytest.mark.parametrize("order", ("low first", "high first"))
def test_relative_phase_change_known_answer(order):
    low = word_states({3: [0, 0.2, 0.1, 0, 0], 5: [0, 0, -0.3, 0, 0]})
    high = word_states({3: [0, 0.9, 0.5, 0, 0], 5: [0, 0, 0.4, 0, 0]}, common_deg=25.0)
    by_supply = {1.08: low, 1.2: word_states(common_deg=10.0), 1.32: high}
    if order == "high first":
        by_supply = dict(reversed(list(by_supply.items())))
    worst = sparams.relative_phase_change(by_supply, GRID, 9e9, 11e9, 0)
    assert worst.value == pytest.approx(0.9, rel=1e-9)
    assert worst.state == 3 and worst.frequency == 9e9


def test_relative_phase_change_takes_the_spread_not_the_ends():
    by_supply = {1.08: word_states(), 1.2: word_states({6: 0.6}), 1.32: word_states({6: -0.2})}
    worst = sparams.relative_phase_change(by_supply, GRID, 9e9, 11e9, 0)
    assert worst.value == pytest.approx(0.8, rel=1e-9) and worst.state == 6


def test_relative_phase_change_reference_moves_every_state():
    # the reference moving by +0.3 deg moves every other state by -0.3 deg relative to it; a common move is none
    by_supply = {1.08: word_states(common_deg=-40.0), 1.32: word_states({0: 0.3}, common_deg=5.0)}
    worst = sparams.relative_phase_change(by_supply, GRID, 9e9, 11e9, 0)
    assert worst.value == pytest.approx(0.3, rel=1e-9)
    common = {1.08: word_states(), 1.32: word_states(common_deg=12.0)}
    assert sparams.relative_phase_change(common, GRID, 9e9, 11e9, 0).value == pytest.approx(0.0, abs=1e-9)


def test_relative_phase_change_near_half_turn_and_named_states():
    # a step near 180 deg read at both supplies must not wrap into a 360 deg spread
    a = np.ones(GRID.size, dtype=complex)
    low = {"A": a, "B": np.exp(1j * np.radians(179.9)) * a}
    high = {"A": a, "B": np.exp(1j * np.radians(-179.8)) * a}
    worst = sparams.relative_phase_change({1.08: low, 1.32: high}, GRID, 8e9, 12e9, "A")
    assert worst.value == pytest.approx(0.3, rel=1e-6) and worst.state == "B"


@pytest.mark.parametrize("case", ["one supply", "no reference", "missing state", "zero", "nan", "short", "not a map"])
def test_relative_phase_change_bad_input(case):
    good = word_states()
    other = word_states()
    if case == "one supply":
        by_supply = {1.2: good}
    else:
        by_supply = {1.08: good, 1.32: other}
    if case == "no reference":
        del good[0], other[0]
    if case == "missing state":
        del other[4]
    if case == "zero":
        other[2] = np.zeros(GRID.size, dtype=complex)
    if case == "nan":
        other[2] = other[2] * np.nan
    if case == "short":
        other[2] = other[2][:3]
    if case == "not a map":
        by_supply[1.32] = list(other.values())
    with pytest.raises(MeasureError):
        sparams.relative_phase_change(by_supply, GRID, 9e9, 11e9, 0)
