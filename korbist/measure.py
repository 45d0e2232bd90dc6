import numpy as np


class MeasurementError(ValueError):
    pass


def detected(reference, faulty, low, high):
    """A fault is caught when any window has no oscillation or a frequency outside [low, high].

    reference and faulty map a window name to a frequency in Hz, or None where nothing oscillated.
    """
    if not reference:
        raise MeasurementError("no reference windows")
    for window, value in reference.items():
        if value is None or not low <= value <= high:
            raise MeasurementError(f"the fault-free channel fails window {window}, so no fault can be scored")
    missing = set(reference) - set(faulty)
    if missing:
        raise MeasurementError(f"fault result lacks windows {sorted(missing)}")
    return any(faulty[window] is None or not low <= faulty[window] <= high for window in reference)


def coverage(results):
    """Percentage of caught faults, from a mapping of fault name to True (caught) or False (missed)."""
    if not results:
        raise MeasurementError("no faults were scored")
    for name, caught in results.items():
        if not isinstance(caught, (bool, np.bool_)):
            raise MeasurementError(f"fault {name} has no verdict")
    return 100.0 * sum(bool(caught) for caught in results.values()) / len(results)
