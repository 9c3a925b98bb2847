"""Droop, ripple, settling and worst-case measures."""
import numpy as np


class MeasureError(ValueError):
    pass


def window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be vectors of one length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if stop <= start or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return t[inside], v[inside]


def mean(t, v, start, stop):
    # Average over time, so that a variable step weighs nothing
    tw, vw = window(t, v, start, stop)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def minimum(t, v, start, stop):
    tw, vw = window(t, v, start, stop)
    k = int(np.argmin(vw))
    return float(vw[k]), float(tw[k])


def maximum(t, v, start, stop):
    tw, vw = window(t, v, start, stop)
    k = int(np.argmax(vw))
    return float(vw[k]), float(tw[k])


def droop(t, v, step_time, before, after):
    """Mean over `before` seconds ahead of the step, less the lowest value within `after` seconds of it."""
    level = mean(t, v, step_time - before, step_time)
    low, _ = minimum(t, v, step_time, step_time + after)
    return level - low


def ripple(t, v, start, stop):
    _, vw = window(t, v, start, stop)
    return float(vw.max() - vw.min())


def settling_time(t, v, event, target, tolerance, stop=None):
    """Time from the event to the last exit from target +- tolerance; error if the record ends outside."""
    stop = float(np.asarray(t)[-1]) if stop is None else stop
    tw, vw = window(t, v, event, stop)
    outside = np.abs(vw - target) > tolerance
    if outside[-1]:
        raise MeasureError(f"still outside {target:g} +- {tolerance:g} at {tw[-1]:g} s")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])

    # Interpolate the last crossing into the band
    edge = target + np.sign(vw[k] - target) * tolerance
    fraction = (vw[k] - edge) / (vw[k] - vw[k + 1])
    return float(tw[k] + fraction * (tw[k + 1] - tw[k]) - event)


def worst(results, lowest=True):
    """The (name, value) with the lowest value, or the highest; ties go to the first given."""
    if not results:
        raise MeasureError("no results to pick from")
    items = list(results.items()) if isinstance(results, dict) else list(results)
    for name, value in items:
        if not np.isfinite(value):
            raise MeasureError(f"result {name} is not a number")
    pick = min if lowest else max
    return pick(items, key=lambda item: item[1])


def worst_deviation(results, target):
    """The (name, value) farthest from target, on either side."""
    if not results:
        raise MeasureError("no results to pick from")
    items = list(results.items()) if isinstance(results, dict) else list(results)
    for name, value in items:
        if not np.isfinite(value):
            raise MeasureError(f"result {name} is not a number")
    return max(items, key=lambda item: abs(item[1] - target))
