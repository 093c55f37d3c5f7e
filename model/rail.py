"""Control window measurements"""

import numpy as np

from model.measure import MeasurementError, _increasing, _series


def _pair(time, values, name):
    time = _series(time, "time")
    values = _series(values, name)
    if len(time) != len(values):
        raise MeasurementError(f"time has {len(time)} points, {name} has {len(values)}")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} points, at least 2 needed")
    _increasing(time, "time")
    return time, values


def flagged_cycles(time, values, level, boundaries):
    """Which cycles between successive boundaries see the flag above level at any sample.

    A cycle runs from one boundary to the next, both ends included. The waveform must cover every cycle.
    """
    time, values = _pair(time, values, "flag")
    boundaries = _series(boundaries, "boundaries")
    if len(boundaries) < 2:
        raise MeasurementError(f"{len(boundaries)} cycle boundaries, at least 2 needed")
    _increasing(boundaries, "boundaries")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError(f"cycles from {boundaries[0]:.6g} to {boundaries[-1]:.6g} s lie outside the "
                               f"waveform from {time[0]:.6g} to {time[-1]:.6g} s")
    flags = []
    for begin, end in zip(boundaries[:-1], boundaries[1:]):
        inside = (time >= begin) & (time <= end)
        edges = np.interp([begin, end], time, values)
        flags.append(bool((values[inside] > level).any() or (edges > level).any()))
    return flags


def window_thresholds(control, flag, level):
    """Low and high thresholds of a window detector from a sweep of its control input upwards.

    The flag must read high below the window, low inside it and high above it, each crossing of level
    once. The thresholds come from linear interpolation between the sweep points.
    """
    control, flag = _pair(control, flag, "flag")
    high = flag > level
    changes = np.flatnonzero(high[1:] != high[:-1])
    if not high[0] or not high[-1] or len(changes) != 2:
        raise MeasurementError(f"the flag does not read high, low, high across the sweep from {control[0]:.4g} to "
                               f"{control[-1]:.4g} V ({len(changes)} changes, first {int(high[0])}, "
                               f"last {int(high[-1])})")
    thresholds = []
    for index in changes:
        share = (level - flag[index]) / (flag[index + 1] - flag[index])
        thresholds.append(float(control[index] + share * (control[index + 1] - control[index])))
    return tuple(thresholds)


def window_error(measured, model):
    """Largest distance between the measured and the model's thresholds, low and high paired in order."""
    measured_low, measured_high = measured
    model_low, model_high = model
    if not measured_low < measured_high:
        raise MeasurementError(f"measured window {measured_low:.4g} to {measured_high:.4g} V is empty")
    if not model_low < model_high:
        raise MeasurementError(f"model window {model_low:.4g} to {model_high:.4g} V is empty")
    return max(abs(measured_low - model_low), abs(measured_high - model_high))


def longest_run(flags):
    """Length of the longest run of consecutive true flags."""
    best = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        best = max(best, current)
    return best


def sample_flags(time, values, level, instants):
    """The flag read against level at each sampling instant, by linear interpolation between samples.

    Every instant must lie inside the waveform.
    """
    time, values = _pair(time, values, "flag")
    instants = _series(instants, "instants")
    if len(instants) < 1:
        raise MeasurementError("no sampling instants")
    if len(instants) > 1:
        _increasing(instants, "instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(f"samples from {instants[0]:.6g} to {instants[-1]:.6g} s lie outside the "
                               f"waveform from {time[0]:.6g} to {time[-1]:.6g} s")
    return [bool(value > level) for value in np.interp(instants, time, values)]


def first_run(flags):
    """Index of the first true reading and the whole cycles its unbroken run of true readings then lasts.

    The whole cycles run from the first true reading to the last true one before a false reading or the
    end, so one true reading alone lasts 0 cycles. None and 0 when no reading is true.
    """
    flags = [bool(flag) for flag in flags]
    if True not in flags:
        return None, 0
    first = flags.index(True)
    length = 0
    for flag in flags[first:]:
        if not flag:
            break
        length += 1
    return first, length - 1
