"""Jitter measurements"""

import math

import numpy as np

from model import measure
from model.measure import MeasurementError

STAGES = 8
# An output edge lies this share of a stage away from both ends of its window.
WINDOW_GUARD = 0.5
# A link of the output path, tap to merged pulse to divider output to clk_out, must be shorter than
# this share of a stage, or its edges cannot be told apart.
LINK_SHARE = 0.9
# Output periods outside this share of their mean mean a lost or extra edge.
PERIOD_SHARE = 0.5


def fin_count(words, cell):
    """Fin count of one device line given as words, which must name it once as a whole number."""
    settings = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words[6:] if "=" in word}
    if len(words) < 6 or "nfin" not in settings:
        raise MeasurementError(f"{cell}: device {words[0]} has no fin count")
    if "delvtrand" in settings:
        raise MeasurementError(f"{cell}: device {words[0]} already has a threshold shift")
    try:
        fins = int(settings["nfin"])
    except ValueError:
        raise MeasurementError(f"{cell}: device {words[0]} has fin count {settings['nfin']}")
    if fins < 1:
        raise MeasurementError(f"{cell}: device {words[0]} has fin count {fins}")
    return fins


def line_cycles(tap_edges, begin, cycles, period):
    """Tap edges of the first launches at or after begin, with the next launch's tap 0 edge.

    tap_edges holds the rising edge times of taps 0 to 8. Returns an array of shape (cycles, 10),
    taps 0 to 8 of each launch and the following tap 0 edge. A swapped, missing or extra edge fails,
    and so does a line more than half a stage from one period.
    """
    if len(tap_edges) != STAGES + 1:
        raise MeasurementError(f"{len(tap_edges)} taps, {STAGES + 1} expected")
    tap0 = np.asarray(tap_edges[0], dtype=float)
    launches = tap0[tap0 >= begin]
    if len(launches) < cycles + 1:
        raise MeasurementError(f"{len(launches)} tap 0 edges from {begin:.4e} s, {cycles + 1} needed (truncated run)")
    chosen = [np.asarray(edges, dtype=float) for edges in tap_edges]
    spacings = measure.tap_spacings([edges[edges >= launches[0]] for edges in chosen])
    if len(spacings) < cycles:
        raise MeasurementError(f"{len(spacings)} whole launches from {begin:.4e} s, {cycles} needed (truncated run)")
    starts = launches[:cycles]
    chains = np.column_stack([starts, starts[:, None] + np.cumsum(spacings[:cycles], axis=1), launches[1:cycles + 1]])
    if np.any(np.abs(np.diff(launches[:cycles + 1]) - period) > 0.5 * period / STAGES):
        raise MeasurementError("tap 0 edges are not one reference period apart")
    closing = chains[:, STAGES + 1] - chains[:, STAGES]
    if np.any(np.abs(closing) > 0.5 * period / STAGES):
        raise MeasurementError(f"closing error {closing[np.argmax(np.abs(closing))] * 1e12:+.1f} ps, the line is more "
                               f"than half a stage from one period")
    return chains


def closing_errors(chains):
    """Next tap 0 edge minus tap 8 edge of each launch, positive for a short line."""
    chains = np.asarray(chains, dtype=float)
    return chains[:, STAGES + 1] - chains[:, STAGES]


def tap_spacings(chains):
    """Spacings of taps 0 to 7 and the next tap 0 for each launch, shape (cycles, 8)."""
    chains = np.asarray(chains, dtype=float)
    return np.diff(np.column_stack([chains[:, :STAGES], chains[:, STAGES + 1]]), axis=1)


def next_after(edges, times, limit, name):
    """First edge after each time, which must come within limit of it."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= len(edges)):
        raise MeasurementError(f"{name}: no edge after {times[index >= len(edges)][0]:.4e} s (truncated run)")
    found = edges[index]
    late = found - times > limit
    if np.any(late):
        where = int(np.flatnonzero(late)[0])
        raise MeasurementError(f"{name}: the edge after {times[where]:.4e} s comes {(found - times)[where] * 1e12:.1f} "
                               f"ps later, over {limit * 1e12:.1f} ps")
    return found


def made_edges(times, merged, divided, output, period):
    """The clk_out edge made by each tap edge in times, through the merged pulse and the divider."""
    limit = LINK_SHARE * period / STAGES
    pulses = next_after(merged, np.asarray(times, dtype=float), limit, "merged pulse")
    toggles = next_after(divided, pulses, limit, "divider output")
    return next_after(output, toggles, limit, "clk_out")


def output_edges(chains, merged, divided, output, period):
    """The clk_out edge made by each tap edge of each launch, through the merged pulse and the divider.

    merged holds the rising edges of the merged pulse, divided and output the edges of both
    directions of q and clk_out, each sorted. Returns an array of shape (cycles, 8), taps 0 to 7.
    """
    chains = np.asarray(chains, dtype=float)
    made = made_edges(chains[:, :STAGES].ravel(), merged, divided, output, period)
    if np.any(np.diff(made) <= 0):
        raise MeasurementError("two tap edges made the same clk_out edge")
    return made.reshape(chains.shape[0], STAGES)


def following_launch(tap_edges, chains, period):
    """Tap 0 and tap 1 edges of the launch after the last one in chains.

    Tap 1 must come within one and a half stages of that tap 0 edge.
    """
    chains = np.asarray(chains, dtype=float)
    if len(tap_edges) != STAGES + 1:
        raise MeasurementError(f"{len(tap_edges)} taps, {STAGES + 1} expected")
    tap0 = chains[-1, STAGES + 1]
    tap1 = next_after(tap_edges[1], np.array([tap0]), 1.5 * period / STAGES, "tap 1 of the following launch")
    return np.array([tap0, tap1[0]])


def held_control(time, control, begin, end, limit):
    """Mean of the loop's control from begin to end, which must move by no more than limit."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no control samples from {begin:.4e} to {end:.4e} s (truncated run)")
    values = control[inside]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the loop's control is not a number")
    if np.ptp(values) > limit:
        raise MeasurementError(f"the loop's control moved by {np.ptp(values) * 1e6:.1f} uV over the measured cycles, "
                               f"over {limit * 1e6:.1f} uV")
    return float(np.mean(values))


def output_window(time, voltage, level, begin, cycles, period):
    """Rising and falling clk_out edges over whole reference cycles from the first edge after begin.

    The window starts half a stage before that edge, so no edge lies near its ends. Each direction
    must hold four edges a reference cycle and one more, which gives four periods a cycle.
    """
    edges = {direction: measure.edge_times(time, voltage, level, rising=direction == "rise")
             for direction in ("rise", "fall")}
    after = np.concatenate([edges["rise"][edges["rise"] > begin], edges["fall"][edges["fall"] > begin]])
    if len(after) == 0:
        raise MeasurementError(f"no clk_out edge after {begin:.4e} s")
    start = after.min() - WINDOW_GUARD * period / STAGES
    stop = start + cycles * period + period / 4
    if time[-1] < stop:
        raise MeasurementError(f"the waveform ends at {time[-1]:.4e} s, before the window's end at {stop:.4e} s "
                               f"(truncated run)")
    count = STAGES // 2 * cycles + 1
    chosen = {}
    for direction, found in edges.items():
        inside = found[(found >= start) & (found < stop)]
        if len(inside) < count:
            raise MeasurementError(f"{len(inside)} {direction} edges of clk_out in {cycles} reference cycles, "
                                   f"{count} expected")
        chosen[direction] = inside[:count]
    return chosen


def output_periods(edges, period):
    """Periods of each direction, checked against a lost or extra edge."""
    nominal = period / (STAGES // 2)
    periods = {}
    for direction, times in edges.items():
        values = measure.periods(times)
        wrong = np.abs(values - nominal) > PERIOD_SHARE * nominal
        if np.any(wrong):
            raise MeasurementError(f"{direction} period of {values[wrong][0] * 1e12:.1f} ps against "
                                   f"{nominal * 1e12:.1f} ps (lost or extra edge)")
        periods[direction] = values
    return periods


def closing_periods(edges, made):
    """Periods of one direction that end on the first edge of a launch in that direction.

    edges holds one direction's clk_out edges, made the clk_out edges of every tap edge, shape
    (cycles, 8). The closing period spans the gap from tap 7 to the next tap 0.
    """
    edges = np.asarray(edges, dtype=float)
    made = np.asarray(made, dtype=float)
    periods = []
    for launch in range(1, made.shape[0]):
        for tap in range(2):
            at = np.flatnonzero(np.isclose(edges, made[launch, tap], rtol=0, atol=1e-15))
            if len(at) and at[0] > 0:
                periods.append(edges[at[0]] - edges[at[0] - 1])
    if not periods:
        raise MeasurementError("no closing period in the window")
    return np.array(periods)


def null_step(points, tolerance, low, high):
    """Next control of the null search from (control, closing error, slope guess) points.

    One point uses its slope guess, the closing error's change per volt. Two or more take the slope
    of the last two. The control moves the error to zero, within the window from low to high.
    Returns None once the last error is within tolerance.
    """
    if not points:
        raise MeasurementError("no run to step the null search from")
    control, error, guess = points[-1]
    if not all(math.isfinite(value) for value in (control, error)):
        raise MeasurementError(f"null search point ({control}, {error}) is not a number")
    if abs(error) <= tolerance:
        return None
    if len(points) >= 2:
        (first, before, _), (second, after, _) = points[-2], points[-1]
        if first == second:
            raise MeasurementError(f"two null search runs at the same control {first:.5f} V")
        slope = (after - before) / (second - first)
    else:
        slope = guess
    # A longer line closes later, and the line shortens as the control rises.
    if not slope > 0:
        raise MeasurementError(f"closing error slope {slope:.4g} s/V, the line gain has the wrong sign")
    target = control - error / slope
    if not low <= target <= high:
        raise MeasurementError(f"the null lies at {target:.4f} V, outside {low:.3f} to {high:.3f} V")
    return target


def start_offset(first, settled, moved, slope):
    """Gap of the first launch less the gap that the line settles to at the run's start control.

    first is the gap of the first launch (next tap 0 minus tap 8), settled the measured gap at the
    control that the loop left, moved that control less the start control, slope the gap's change per
    volt of control.
    """
    if not all(math.isfinite(value) for value in (first, settled, moved, slope)):
        raise MeasurementError(f"start offset from ({first}, {settled}, {moved}, {slope}) is not a number")
    if not slope > 0:
        raise MeasurementError(f"closing error slope {slope:.4g} s/V, the line gain has the wrong sign")
    return first - (settled - slope * moved)


def loop_slope(first, settled, moved, offset, guess):
    """Gap's change per volt of control from one run's move of the control.

    The gap at the start control is the first launch's gap less offset (see start_offset). The slope
    must be positive and within a factor of two of guess.
    """
    if not all(math.isfinite(value) for value in (first, settled, moved, offset, guess)):
        raise MeasurementError(f"line gain from ({first}, {settled}, {moved}, {offset}) is not a number")
    if moved == 0:
        raise MeasurementError("the loop did not move the control, so it gives no line gain")
    slope = (settled - (first - offset)) / moved
    if not guess / 2 <= slope <= 2 * guess:
        raise MeasurementError(f"line gain {slope:.4g} s/V, more than a factor of two from {guess:.4g} s/V")
    return slope


def loop_setting(slope, share, offset):
    """Rate and target of the bench's null loop, which steps the control once to the null.

    The loop integrates share of the first launch's gap into the control at rate volts a second of
    gap, and its target term exactly. A rate of 1 / (share * slope) and a target of share * offset
    bring the settled gap to zero, where offset is the first launch's gap less the settled one.
    """
    if not all(math.isfinite(value) for value in (slope, share, offset)):
        raise MeasurementError(f"loop setting from ({slope}, {share}, {offset}) is not a number")
    if not slope > 0 or not share > 0:
        raise MeasurementError(f"line gain {slope:.4g} s/V or loop share {share:.4g} is not positive")
    return {"rate": 1.0 / (share * slope), "target": share * offset}


def loop_share(first, moved, loop):
    """Share of the first launch's gap that the loop integrated, from its step of the control.

    The step is rate times (target less share times the first gap), see loop_setting. The share must
    lie between a half and two.
    """
    if not all(math.isfinite(value) for value in (first, moved, loop["rate"], loop["target"])):
        raise MeasurementError(f"loop share from ({first}, {moved}, {loop}) is not a number")
    if first == 0 or not loop["rate"] > 0:
        raise MeasurementError("a first gap of zero or a loop at rest gives no loop share")
    share = (loop["target"] - moved / loop["rate"]) / first
    if not 0.5 <= share <= 2:
        raise MeasurementError(f"loop share {share:.3f}, outside a half to two")
    return share


def worst_sample(samples, key):
    """The sample with the largest figure under key, the first one on a tie."""
    samples = list(samples)
    if not samples:
        raise MeasurementError("no samples to pick a worst from")
    for sample in samples:
        if not math.isfinite(sample[key]):
            raise MeasurementError(f"sample {sample.get('seed')} has {key} = {sample[key]}")
    return measure.worst(samples, key=lambda sample: sample[key])
