import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasurementError("a trace needs at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the trace crosses level, interpolated linearly between samples."""
    time, value = _trace(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=None, stop=None, least_periods=2):
    """Mean frequency over the whole periods between the first and last rising crossing in [start, stop]."""
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least_periods + 1:
        raise MeasurementError(f"{edges.size} rising crossings of {level} V, {least_periods + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def oscillates(time, value, level, start=None, stop=None, least_periods=2):
    """True when at least least_periods whole periods lie in [start, stop]."""
    try:
        frequency(time, value, level, start, stop, least_periods)
    except MeasurementError as error:
        if "rising crossings" in str(error):
            return False
        raise
    return True


def tone(time, value, hertz):
    """Amplitude and phase (radians) of the component at hertz, by a least-squares fit with offset and slope."""
    time, value = _trace(time, value)
    if hertz <= 0:
        raise MeasurementError("frequency must be positive")
    if (time[-1] - time[0]) * hertz < 1 - 1e-9:
        raise MeasurementError("the trace must hold at least one whole period")
    angle = 2 * np.pi * hertz * time
    centred = time - time.mean()
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), centred])
    weights = np.gradient(time)
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    return float(np.hypot(solution[0], solution[1])), float(np.arctan2(-solution[1], solution[0]))


def cmrr_db(time, common, output, hertz, gain):
    """Common-mode rejection: differential gain over the common-mode to differential-output gain, in dB."""
    if not np.isfinite(gain) or gain <= 0:
        raise MeasurementError("differential gain must be a positive number")
    applied, _ = tone(time, common, hertz)
    leaked, _ = tone(time, output, hertz)
    if applied <= 0:
        raise MeasurementError("no common-mode tone in the stimulus")
    leaked = max(leaked, np.finfo(float).tiny)
    return float(20 * np.log10(gain * applied / leaked))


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


def worst(values, sense):
    """The lowest (sense 'min') or highest (sense 'max') of a list of numbers."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values")
    if not all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasurementError(f"sense is min or max, not {sense!r}")
