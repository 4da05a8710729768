"""Edge, frequency, phase-error and power measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def finite_number(value, name):
    """value as a float, or MeasurementError for a bool, a non-number or a value that is not finite."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MeasurementError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value):
        raise MeasurementError(f"{name} must be finite, not {value!r}")
    return float(value)


def checked(time, value):
    """time and value as float arrays, or MeasurementError for a waveform that no measurement can read."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation between samples."""
    time, value = checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rise_time(time, value, low, high):
    """Mean time from low to high over the rising edges that cross both levels in turn."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    starts = crossings(time, value, low, "rise")
    ends = crossings(time, value, high, "rise")
    spans = []
    for start in starts:
        later = ends[ends > start]
        following = starts[starts > start]
        if later.size and (not following.size or later[0] < following[0]):
            spans.append(later[0] - start)
    if not spans:
        raise MeasurementError("no rising edge crosses both levels")
    return float(np.mean(spans))


def frequency(time, value, level, start=None, stop=None, minimum_cycles=3, edge="rise"):
    """Mean frequency over whole cycles inside the window.

    With edge "both", rising and falling crossings are used and the span is cut to an even number of them,
    so that it holds whole cycles and the duty cycle does not bias the figure.
    """
    if edge == "both":
        edges = np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))
        per_cycle = 2
    else:
        edges = crossings(time, value, level, edge)
        per_cycle = 1
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    intervals = (edges.size - 1) // per_cycle * per_cycle
    if intervals < minimum_cycles * per_cycle:
        raise MeasurementError(f"only {edges.size} {edge} crossings in the window, "
                               f"{minimum_cycles * per_cycle + 1} needed")
    return intervals / per_cycle / (edges[intervals] - edges[0])


def phase_errors(reference_edges, feedback_edges, strict=True):
    """Feedback minus reference edge time, for each reference edge, pairing each with the nearest feedback edge.

    Positive means the feedback edge comes late. A reference edge with no feedback edge within half the
    mean reference period is a missed cycle: an error when strict, otherwise NaN in its place.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("phase error needs at least two reference edges and one feedback edge")
    half_period = 0.5 * np.mean(np.diff(reference))
    nearest = np.searchsorted(feedback, reference)
    errors = []
    for when, position in zip(reference, nearest):
        candidates = feedback[max(position - 1, 0):position + 1]
        offset = candidates - when
        best = offset[np.argmin(np.abs(offset))]
        if abs(best) >= half_period:
            if strict:
                raise MeasurementError(f"no feedback edge within half a period of the reference edge at {when:.4g} s")
            best = np.nan
        errors.append(best)
    return np.array(errors)


def peak_abs(values, last):
    """Largest magnitude over the last entries."""
    values = np.asarray(values, dtype=float)
    if values.size < last:
        raise MeasurementError(f"{values.size} values, {last} needed")
    return float(np.max(np.abs(values[-last:])))


def mean(time, value, start, stop):
    """Mean of a waveform over a window, by the trapezoidal rule."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def mean_power(time, current, voltage, start, stop):
    """Mean of voltage times current over a window, by the trapezoidal rule.

    current is the current drawn from the supply (positive when drawn).
    """
    time, current = checked(time, current)
    _, voltage = checked(time, np.broadcast_to(voltage, time.shape))
    return mean(time, current * voltage, start, stop)


def fractional_slope(x, y):
    """Least-squares slope of ln(y) against x: the fractional change of y for each unit of x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError("a slope needs two points at least, as equal-length lists")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point is not a number")
    if np.any(y <= 0):
        raise MeasurementError("a fractional slope needs positive values")
    if np.ptp(x) == 0:
        raise MeasurementError("the points do not spread along x")
    return float(np.polyfit(x, np.log(y), 1)[0])


def worst(values_by_case, sense="max"):
    """The case with the largest (or smallest) figure, and its figure."""
    if not values_by_case:
        raise MeasurementError("no cases to choose from")
    pick = max if sense == "max" else min
    case = pick(values_by_case, key=lambda key: values_by_case[key])
    return case, values_by_case[case]


def band_overlap_pct(low_band, high_band):
    """Overlap of two adjacent bands as a share of the lower band's fine span.

    Each band is (fmin, fmax) over the control window. Negative when a gap lies between them.
    """
    low_min, low_max = low_band
    high_min, high_max = high_band
    if not (low_max > low_min and high_max > high_min):
        raise MeasurementError("a band's upper frequency must exceed its lower one")
    return 100.0 * (low_max - high_min) / (low_max - low_min)
