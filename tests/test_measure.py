import numpy as np
import pytest

from doublet_meas import measure


# CORNER FREQUENCY

def biquad(frequency, corner, quality):
    s = 1j * frequency / corner
    return 1 / (s * s + s / quality + 1)


def test_butterworth_corner_is_its_natural_frequency():
    frequency = np.logspace(5, 9, 401)
    found = measure.corner_frequency(frequency, 0.98 * biquad(frequency, 20e6, 2 ** -0.5))
    assert found == pytest.approx(20e6, rel=2e-3)


def test_peaked_biquad_corner_matches_closed_form():
    quality = 1.0
    frequency = np.logspace(5, 9, 801)
    # |H|^2 = 1/2 gives x^4 + (1/Q^2 - 2) x^2 - 1 = 0
    b = 1 / quality ** 2 - 2
    expected = 20e6 * np.sqrt((-b + np.sqrt(b * b + 4)) / 2)
    found = measure.corner_frequency(frequency, biquad(frequency, 20e6, quality))
    assert found == pytest.approx(expected, rel=2e-3)
    assert found == pytest.approx(25.44e6, rel=5e-3)


def test_corner_outside_sweep_fails():
    frequency = np.logspace(5, 7, 101)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(frequency, biquad(frequency, 20e6, 2 ** -0.5))


def test_falling_frequency_fails():
    frequency = np.logspace(9, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(frequency, biquad(frequency, 20e6, 2 ** -0.5))


# HARMONIC DISTORTION

def distorted_sine(third_ratio, fundamental=2e6, periods=8, points=3000, jitter=True):
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, periods / fundamental, points)) if jitter else np.linspace(0, periods / fundamental, points)
    time[0], time[-1] = 0.0, periods / fundamental
    phase = 2 * np.pi * fundamental * time
    return time, 0.03 * np.sin(phase) + 0.03 * third_ratio * np.sin(3 * phase + 0.4) + 0.002 * np.sin(2 * phase)


@pytest.mark.parametrize("ratio", [0.01, 0.003, 0.0316])
def test_third_harmonic_level(ratio):
    time, signal = distorted_sine(ratio, points=20000)
    assert measure.harmonic_dbc(time, signal, 2e6) == pytest.approx(20 * np.log10(ratio), abs=0.3)


def test_third_harmonic_tells_a_factor_of_two():
    time, signal = distorted_sine(0.01, points=20000)
    single = measure.harmonic_dbc(time, signal, 2e6)
    time, signal = distorted_sine(0.02, points=20000)
    double = measure.harmonic_dbc(time, signal, 2e6)
    assert double - single == pytest.approx(6.02, abs=0.3)


def test_second_harmonic_is_not_taken_for_the_third():
    time, signal = distorted_sine(0.0, points=20000, jitter=False)
    assert measure.harmonic_dbc(time, signal, 2e6, harmonic=2) == pytest.approx(20 * np.log10(0.002 / 0.03), abs=0.3)
    assert measure.harmonic_dbc(time, signal, 2e6) < -80


def test_record_shorter_than_asked_fails():
    time, signal = distorted_sine(0.01)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(time, signal, 2e6, periods=9)


# WORST-CASE PICK

@pytest.mark.parametrize("values", [[1.0, 3.5, 2.0], [3.5, 1.0, 2.0], [2.0, 1.0, 3.5]])
def test_worst_of_an_upper_limit_is_the_largest(values):
    assert measure.worst(values, "max") == 3.5


@pytest.mark.parametrize("values", [[19.2, 20.4], [20.4, 19.2]])
def test_worst_of_a_lower_limit_is_the_smallest(values):
    assert measure.worst(values, "min") == 19.2


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 1.0]])
def test_worst_refuses_missing_or_broken_values(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, "max")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, 2.0], "abs")


# SETTLING

def test_settling_time_of_a_first_order_step():
    time = np.linspace(0, 1e-6, 10001)
    signal = 1 - np.exp(-time / 100e-9)
    # within 1 % after tau ln 100 = 460.5 ns
    assert measure.settling_time(time, signal, 0.0, 0.01) == pytest.approx(460.5e-9, rel=5e-3)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time.copy() * (1 + 0.1 * (np.arange(101) % 2)), 0.0, 0.01)


# CROSSINGS

def pulse():
    time = np.linspace(0, 100e-9, 1001)
    return time, np.interp(time, [0, 20e-9, 30e-9, 60e-9, 70e-9], [0, 0, 1, 1, 0])


def test_crossing_of_each_edge():
    time, signal = pulse()
    assert measure.crossing(time, signal, 0.5, 0.0, "rise") == pytest.approx(25e-9, rel=1e-6)
    assert measure.crossing(time, signal, 0.5, 0.0, "fall") == pytest.approx(65e-9, rel=1e-6)
    assert measure.crossing(time, signal, 0.2, 40e-9, "fall") == pytest.approx(68e-9, rel=1e-6)


def test_crossing_that_never_comes_fails():
    time, signal = pulse()
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.5, 70e-9, "fall")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 1.5, 0.0, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.5, 0.0, "edge")
