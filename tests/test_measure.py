import numpy as np
import pytest

from korbist import measure
from korbist.measure import MeasurementError


def sampled(hertz, stop, points=20000, duty=None, seed=1):
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, stop, points))
    if duty is None:
        value = 0.4 + 0.1 * np.sin(2 * np.pi * hertz * time)
    else:
        value = np.where((time * hertz) % 1 < duty, 1.2, 0.0)
    return time, value


def test_frequency_of_a_known_sine():
    time, value = sampled(200e3, 60e-6)
    assert measure.frequency(time, value, 0.4) == pytest.approx(200e3, rel=1e-3)


def test_frequency_not_halved_or_doubled():
    time, value = sampled(100e3, 80e-6)
    found = measure.frequency(time, value, 0.4)
    assert 0.99e5 < found < 1.01e5


def test_rising_and_falling_edges_are_told_apart():
    time, value = sampled(100e3, 50e-6, points=200000, duty=0.3)
    rise = measure.crossings(time, value, 0.6, "rise")
    fall = measure.crossings(time, value, 0.6, "fall")
    assert rise[0] == pytest.approx(10e-6, abs=1e-9)
    assert fall[0] == pytest.approx(3e-6, abs=1e-9)
    assert fall[1:] - rise == pytest.approx(np.full(rise.size, 3e-6), abs=1e-9)


def test_window_limits_the_edges():
    time, value = sampled(200e3, 100e-6)
    assert measure.frequency(time, value, 0.4, start=20e-6, stop=60e-6) == pytest.approx(200e3, rel=2e-3)


def test_flat_trace_does_not_oscillate():
    time = np.linspace(0, 1e-4, 1000)
    assert not measure.oscillates(time, np.full_like(time, 0.3), 0.4)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.full_like(time, 0.3), 0.4)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1, 3], [0, 1, 0, 1]),
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),
    ([], []),
])
def test_garbled_trace_fails(time, value):
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 0.5)


def test_cmrr_of_a_known_leak():
    time = np.linspace(0, 40e-3, 8001)
    common = 0.6 + 0.1 * np.sin(2 * np.pi * 50 * time)
    output = 1e-3 + 32 * 0.1 * 10 ** (-90 / 20) * np.sin(2 * np.pi * 50 * time + 0.3)
    assert measure.cmrr_db(time, common, output, 50, 32) == pytest.approx(90, abs=0.05)


def test_cmrr_ignores_a_slow_drift():
    time = np.linspace(0, 20e-3, 4001)
    common = 0.1 * np.sin(2 * np.pi * 50 * time)
    output = 0.3 * time + 32 * 0.1 * 1e-4 * np.cos(2 * np.pi * 50 * time)
    assert measure.cmrr_db(time, common, output, 50, 32) == pytest.approx(80, abs=0.1)


def test_cmrr_needs_a_whole_period_and_a_gain():
    time = np.linspace(0, 10e-3, 1001)
    wave = np.sin(2 * np.pi * 50 * time)
    with pytest.raises(MeasurementError):
        measure.cmrr_db(time, wave, wave, 50, 32)
    time = np.linspace(0, 20e-3, 1001)
    wave = np.sin(2 * np.pi * 50 * time)
    with pytest.raises(MeasurementError):
        measure.cmrr_db(time, wave, wave, 50, -32)


def test_fault_scoring():
    reference = {"ph1_n": 200e3, "ph1_p": 205e3}
    assert not measure.detected(reference, {"ph1_n": 190e3, "ph1_p": 210e3}, 150e3, 250e3)
    assert measure.detected(reference, {"ph1_n": 190e3, "ph1_p": None}, 150e3, 250e3)
    assert measure.detected(reference, {"ph1_n": 800e3, "ph1_p": 200e3}, 150e3, 250e3)
    assert measure.detected(reference, {"ph1_n": 200e3, "ph1_p": 800e3}, 150e3, 250e3)


def test_fault_scoring_refuses_a_dead_reference():
    with pytest.raises(MeasurementError):
        measure.detected({"ph1_n": None}, {"ph1_n": None}, 150e3, 250e3)
    with pytest.raises(MeasurementError):
        measure.detected({"ph1_n": 200e3, "ph2_n": 200e3}, {"ph1_n": 200e3}, 150e3, 250e3)


def test_coverage():
    assert measure.coverage({"a": True, "b": False, "c": True, "d": True}) == pytest.approx(75)
    with pytest.raises(MeasurementError):
        measure.coverage({})
    with pytest.raises(MeasurementError):
        measure.coverage({"a": None})


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(MeasurementError):
        measure.worst([], "min")
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")], "max")
