"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

# Shortfall of the last time point against the requested stop time that counts as truncation.
STOP_TOLERANCE = 1e-3


class MeasurementError(ValueError):
    pass


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a one-dimensional series, got shape {array.shape}")
    if np.isnan(array).any():
        index = int(np.flatnonzero(np.isnan(array))[0])
        raise MeasurementError(f"{name}: NaN at index {index}")
    return array


def _increasing(array, name):
    steps = np.diff(array)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(f"{name}: not strictly increasing at index {index} "
                               f"({array[index - 1]:.6g} then {array[index]:.6g})")


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_wrdata(path, names, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name, and 'time', to its array. Names match the
    header without regard to case, because ngspice writes node names in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    # Match header names
    header = [name.lower() for name in lines[0].split()]
    if _number(header[0]) is not None:
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if header.count("time") != 1:
        raise MeasurementError(f"{path}: header must name 'time' exactly once (set wr_singlescale), "
                               f"found {header.count('time')}")
    wanted = ["time"] + [name for name in names if name.lower() != "time"]
    columns = {}
    for name in wanted:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column '{name}' in header {' '.join(header)}")
        columns[name] = header.index(name.lower())

    # Parse rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")
    try:
        table = np.loadtxt(rows, dtype=float, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(header):
        for number, line in enumerate(rows, start=2):
            tokens = line.split()
            if len(tokens) != len(header):
                raise MeasurementError(f"{path}: line {number} has {len(tokens)} columns, "
                                       f"header has {len(header)}")
            for token in tokens:
                if _number(token) is None:
                    raise MeasurementError(f"{path}: line {number} holds '{token}', not a number")
        raise MeasurementError(f"{path}: data rows could not be parsed")

    # Check values
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}: line {row + 2} holds {table[row, column]} "
                               f"in column '{header[column]}'")
    time = table[:, columns["time"]]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(f"{path}: time not strictly increasing at line {row + 2} "
                               f"({time[row - 1]:.9g} then {time[row]:.9g})")
    if stop is not None:
        if time[-1] < stop * (1 - STOP_TOLERANCE):
            raise MeasurementError(f"{path}: waveform ends at {time[-1]:.6g} s, short of the "
                                   f"stop time {stop:.6g} s (truncated run)")

    return {name: table[:, column].copy() for name, column in columns.items()}


def edge_times(time, voltage, level, rising=True):
    """Times at which voltage crosses level, by linear interpolation between samples."""
    time = _series(time, "time")
    voltage = _series(voltage, "voltage")
    if len(time) != len(voltage):
        raise MeasurementError(f"time has {len(time)} points, voltage has {len(voltage)}")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} points, at least 2 needed")
    _increasing(time, "time")
    low, high = voltage.min(), voltage.max()
    if not low < level < high:
        raise MeasurementError(f"level {level:.6g} V lies outside the signal range "
                               f"{low:.6g} to {high:.6g} V, so it never crosses")

    # Find crossing intervals
    before, after = voltage[:-1], voltage[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    # Interpolate inside each
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Differences of successive edge times."""
    edges = _series(edges, "edges")
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} edges, at least 2 needed for a period")
    return np.diff(edges)


def divided_periods(time, voltage, level):
    """Periods of a divided clock on rising and on falling edges."""
    rise = periods(edge_times(time, voltage, level, rising=True))
    fall = periods(edge_times(time, voltage, level, rising=False))
    return {"rise": rise, "fall": fall, "all": np.concatenate([rise, fall])}


def rise_time(time, voltage, edge, vdd):
    """20 to 80 % rise time of the rising edge that crosses half supply at the given time."""
    low = edge_times(time, voltage, 0.2 * vdd)
    high = edge_times(time, voltage, 0.8 * vdd)
    before, after = low[low <= edge], high[high >= edge]
    if len(before) == 0 or len(after) == 0:
        raise MeasurementError(f"no 20 to 80 % crossings around the edge at {edge:.4g} s")
    return float(after[0] - before[-1])


def peak_to_peak(values):
    values = _series(values, "values")
    if len(values) == 0:
        raise MeasurementError("no values for a peak-to-peak")
    return float(values.max() - values.min())


def worst(values, key=abs):
    """Element with the largest key, the first one on a tie."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick a worst from")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def tap_spacings(tap_edges):
    """Per-cycle spacing t(tap k) - t(tap k-1) of taps 0..N, shape (cycles, N).

    Each tap's first edge is the first one after the chosen edge of the tap before it, and
    later cycles pair by index, so a swapped or missing edge shows as an edge out of order.
    """
    if len(tap_edges) < 2:
        raise MeasurementError(f"{len(tap_edges)} taps, at least 2 needed")
    taps = []
    for tap, edges in enumerate(tap_edges):
        edges = _series(edges, f"tap {tap} edges")
        if len(edges) == 0:
            raise MeasurementError(f"tap {tap} has no edges")
        _increasing(edges, f"tap {tap} edges")
        taps.append(edges)

    # Align first edges
    offsets = [0]
    for tap in range(1, len(taps)):
        start = taps[tap - 1][offsets[-1]]
        offset = int(np.searchsorted(taps[tap], start, side="right"))
        if offset >= len(taps[tap]):
            raise MeasurementError(f"tap {tap} has no edge after the first edge of tap {tap - 1}")
        offsets.append(offset)
    cycles = min(len(edges) - offset for edges, offset in zip(taps, offsets))
    aligned = np.array([edges[offset:offset + cycles] for edges, offset in zip(taps, offsets)])

    # Check edge order
    for tap in range(1, len(taps)):
        previous, current = aligned[tap - 1], aligned[tap]
        early = np.flatnonzero(current <= previous)
        if len(early):
            cycle = int(early[0])
            raise MeasurementError(f"tap {tap} edge at {current[cycle]:.6g} s comes before tap {tap - 1} "
                                   f"edge at {previous[cycle]:.6g} s in cycle {cycle} (swapped edge)")
        following = taps[tap - 1][offsets[tap - 1] + 1:offsets[tap - 1] + 1 + cycles]
        late = np.flatnonzero(current[:len(following)] >= following)
        if len(late):
            cycle = int(late[0])
            raise MeasurementError(f"tap {tap} edge at {current[cycle]:.6g} s comes after the next tap "
                                   f"{tap - 1} edge at {following[cycle]:.6g} s in cycle {cycle} "
                                   f"(swapped or missing edge)")

    return np.diff(aligned, axis=0).T


def phase_errors(tap0_edges, tap8_edges):
    """Error t(tap0) - t(tap8) for each tap8 edge, against the nearest tap0 edge."""
    tap0 = _series(tap0_edges, "tap0 edges")
    tap8 = _series(tap8_edges, "tap8 edges")
    if len(tap0) < 1 or len(tap8) < 1:
        raise MeasurementError(f"tap0 has {len(tap0)} edges and tap8 has {len(tap8)}, at least 1 each needed")
    _increasing(tap0, "tap0 edges")
    _increasing(tap8, "tap8 edges")

    # Pick nearest reference edge
    after = np.clip(np.searchsorted(tap0, tap8, side="left"), 0, len(tap0) - 1)
    before = np.clip(after - 1, 0, len(tap0) - 1)
    use_before = np.abs(tap8 - tap0[before]) < np.abs(tap0[after] - tap8)
    nearest = np.where(use_before, tap0[before], tap0[after])

    # Positive when tap8 is early (line short), negative when late (line long)
    return nearest - tap8


def static_phase_error(errors, last):
    errors = _series(errors, "errors")
    if last < 1 or len(errors) < last:
        raise MeasurementError(f"{len(errors)} errors, the last {last} requested")
    return float(errors[-last:].mean())


def settling(errors, start=0):
    """Fit of e_n = a r^n + c from the first large error at or after index start.

    The fit begins where |e - c| first reaches half its largest value, with c taken from the
    last quarter, so quiet cycles before a step are left out. Returns a, r, c, gain (1 - r
    per reference cycle), time_constant_cycles (-1/ln r), first (index where the fit begins)
    and points.
    """
    errors = _series(errors, "errors")
    if start < 0 or start >= len(errors):
        raise MeasurementError(f"start index {start} outside the {len(errors)} errors")
    errors = errors[start:]
    if len(errors) < 8:
        raise MeasurementError(f"{len(errors)} errors from index {start}, at least 8 needed for a fit")

    # Find first large error
    tail = errors[-max(2, len(errors) // 4):].mean()
    distance = np.abs(errors - tail)
    if distance.max() == 0:
        raise MeasurementError("errors are constant, nothing settles")
    first = int(np.flatnonzero(distance >= 0.5 * distance.max())[0])
    segment = errors[first:]
    if len(segment) < 6:
        raise MeasurementError(f"{len(segment)} errors after the first large one, at least 6 needed")

    # Fit on a normalised scale because the errors are in seconds, near 1e-11.
    scale = float(np.abs(segment).max())
    values = segment / scale
    steps = np.arange(len(values), dtype=float)

    # Search r with a and c solved linearly, so the fit cannot stall in the flat valley near r = 1.
    def cost(r):
        basis = np.column_stack([np.power(r, steps), np.ones_like(steps)])
        solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ solution - values) ** 2)), solution

    grid = np.linspace(0.01, 1.5, 150)
    costs = [cost(r)[0] for r in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    search = minimize_scalar(lambda r: cost(r)[0], bounds=(low, high), method="bounded",
                             options={"xatol": 1e-10})
    if not search.success:
        raise MeasurementError(f"settling fit failed: {search.message}")
    r = float(search.x)
    residual, (a, c) = cost(r)
    if not np.all(np.isfinite([a, r, c])):
        raise MeasurementError("settling fit gave a non-finite result")
    if not 0 < r < 1:
        raise MeasurementError(f"errors do not settle, fitted ratio r = {r:.4g} per cycle")

    # Reject a shape that is not a decay, since its gain would mean nothing.
    spread = values.max() - values.min()
    rms = math.sqrt(residual / len(values))
    if rms > 0.1 * spread:
        raise MeasurementError(f"errors do not follow a single exponential decay, fit residual "
                               f"{rms * scale:.3g} s rms against a spread of {spread * scale:.3g} s")

    return {"a": float(a * scale), "r": float(r), "c": float(c * scale), "gain": 1.0 - float(r),
            "time_constant_cycles": -1.0 / math.log(r), "first": start + first, "points": len(segment)}


def bandwidth_hz(gain, f_ref):
    """Loop bandwidth G f_ref / 2 pi of a first-order sampled loop."""
    if not gain > 0 or not f_ref > 0:
        raise MeasurementError(f"gain {gain} and reference {f_ref} Hz must both be positive")
    return gain * f_ref / (2 * math.pi)


def window_movement(errors, last):
    """Peak-to-peak of the last errors, the lock check."""
    errors = _series(errors, "errors")
    if last < 1 or len(errors) < last:
        raise MeasurementError(f"{len(errors)} errors, the last {last} requested")
    return peak_to_peak(errors[-last:])


def cycles_per_reference(out_edges, ref_edges):
    """Output rising edges in each reference cycle, an edge on a reference edge counting in the new cycle."""
    out = _series(out_edges, "output edges")
    ref = _series(ref_edges, "reference edges")
    if len(ref) < 2:
        raise MeasurementError(f"{len(ref)} reference edges, at least 2 needed for a cycle")
    _increasing(ref, "reference edges")
    if len(out) > 1:
        _increasing(out, "output edges")
    return np.searchsorted(out, ref[1:], side="left") - np.searchsorted(out, ref[:-1], side="left")


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file as a dict of real arrays, names in lower case without v()."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    text = path.read_text(errors="replace").splitlines()
    try:
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:")
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path}: garbled raw file header") from error
    if values_at - start != count:
        raise MeasurementError(f"{path}: {values_at - start} variable lines for {count} variables")
    names = []
    for line in text[start:values_at]:
        words = line.split()
        if len(words) < 2:
            raise MeasurementError(f"{path}: garbled variable line '{line}'")
        name = words[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    # Each point begins with its index beside the first value
    numbers = []
    for line in text[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        if len(numbers) % (count + 1) == 0:
            if len(words) != 2 or _number(words[0]) != len(numbers) // (count + 1):
                raise MeasurementError(f"{path}: point {len(numbers) // (count + 1)} does not start with its index")
        for word in words:
            value = _number(word.split(",")[0])
            if value is None:
                raise MeasurementError(f"{path}: '{word}' is not a number")
            numbers.append(value)
    if len(numbers) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors, "
                               f"truncated or garbled")
    data = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: data[:, column] for column, name in reversed(list(enumerate(names)))}


def noise_by_instance(raw, groups):
    """Output noise power density of each group of instances, and the total, from a noise result.

    raw holds the density vectors of an ngspice noise run (V/√Hz). Each device's total is the
    vector onoise_<type>.<path>; its parts carry a further suffix (_id, _1overf, ...) and are left
    out. groups maps a name to an instance prefix, for example {"bias": "xbias"}.
    """
    frequency = raw.get("frequency")
    if frequency is None or "onoise_spectrum" not in raw:
        raise MeasurementError("noise result has no frequency or onoise_spectrum vector")
    devices = {name for name in raw if name.startswith("onoise_") and "." in name}
    totals = [name for name in devices
              if not any(name[:cut] in devices for cut in range(len(name)) if name[cut] == "_")]
    powers = {group: np.zeros_like(frequency) for group in groups}
    matched = 0
    for name in totals:
        instance = name.split(".")[1]
        for group, prefix in groups.items():
            if instance.startswith(prefix):
                powers[group] = powers[group] + raw[name] ** 2
                matched += 1
    if matched == 0:
        raise MeasurementError(f"no device of {sorted(groups.values())} in the noise result")
    powers["total"] = raw["onoise_spectrum"] ** 2
    return frequency, powers
