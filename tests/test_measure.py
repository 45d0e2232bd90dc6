import numpy as np
import pytest

from korbist import measure
from korbist.measure import MeasurementError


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
