"""Phase-domain model of the DLL"""

import heapq
import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

STAGES = 8
BANDS = 16
WORD_TAPS = (1, 2, 3, 5, 6, 7)
WINDOW_MARGIN = 0.2
# The last bias share must lie this close to 1, where the line has taken the whole change.
BIAS_SHARE_END = 0.05

# A line whose taps stop toggling freezes the detector flops. The model gives it this word, which
# is not the one-period word and is not the word of any short line, so it reads as long.
SILENT_WORD = ((1, 1, 1, 1, 1, 1), 0)


# Detector

def line_silent(delay, period, duty, swallow_ratio):
    """True when a stage is too slow to pass the high or the low reference pulse.

    swallow_ratio is the largest stage delay, as a share of the pulse, that still passes. It is one
    figure for both pulses, or a pair for the high and the low pulse.
    """
    if swallow_ratio is None:
        return False
    if np.ndim(swallow_ratio) == 0:
        high_ratio = low_ratio = float(swallow_ratio)
    else:
        high_ratio, low_ratio = (float(value) for value in swallow_ratio)
    stage = delay / STAGES
    return stage > high_ratio * duty * period or stage > low_ratio * (1.0 - duty) * period


def detector_word(delay, period, duty, swallow_ratio=None):
    """Detector flops on taps 1, 2, 3, 5, 6, 7 and tap 8 (early) at the rising edge of tap 0.

    Tap k is the reference delayed by k eighths of the line, so at a rising edge of tap 0 it shows
    the reference level k·delay/8 earlier. The reference is high for the first duty·period of each
    cycle. With swallow_ratio set, a line that cannot pass the high or the low pulse returns SILENT_WORD.
    """
    if not delay > 0 or not period > 0 or not 0 < duty < 1:
        raise ValueError(f"delay {delay}, period {period} and duty {duty} must be positive, duty below 1")
    if line_silent(delay, period, duty, swallow_ratio):
        return SILENT_WORD

    def level(tap):
        phase = (-tap * delay / STAGES / period) % 1.0
        return int(phase < duty)

    return tuple(level(tap) for tap in WORD_TAPS), level(STAGES)


def reads_one_period(bits):
    """Taps 1, 2, 6, 7 read 0, 0, 1, 1 and taps 3 and 5 do not read 1, 0."""
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    return (tap1, tap2, tap6, tap7) == (0, 0, 1, 1) and (tap3, tap5) != (1, 0)


def reads_short(bits, early):
    """Line shorter than one period: tap 8 reads 1 and taps 1 to 8 read a thermometer code 0…01…1.

    This holds for every line from 1 - duty to one period, and for no line from one to two periods.
    A shorter line reads no delay (all zeros), which the band search takes as long, as does a
    silent line.
    """
    levels = tuple(bits) + (early,)
    return early == 1 and all(low <= high for low, high in zip(levels, levels[1:]))


# Parameters

@dataclass
class Noise:
    """Noise of the blocks at a lock point, as the model uses it.

    stage_white_s is the rms timing jitter one stage adds to a rising tap edge from white device
    noise. The stage's flicker noise moves the whole line's delay with density line_flicker_s2 / f.
    The bias moves every stage at once, and bias_line_s2 is the line delay noise density it causes.
    Pump noise is the current noise density of each source while it is on. Densities are one-sided,
    given at the points of frequencies.
    """

    frequencies: np.ndarray
    stage_white_s: float
    line_flicker_s2: float
    bias_line_s2: np.ndarray
    pump_up_a2: np.ndarray
    pump_down_a2: np.ndarray
    source: str = "typed-in"

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.bias_line_s2 = np.asarray(self.bias_line_s2, dtype=float)
        self.pump_up_a2 = np.asarray(self.pump_up_a2, dtype=float)
        self.pump_down_a2 = np.asarray(self.pump_down_a2, dtype=float)
        for name in ("bias_line_s2", "pump_up_a2", "pump_down_a2"):
            values = getattr(self, name)
            if values.shape != self.frequencies.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError(f"noise {name} needs one finite, non-negative value per frequency")
        if np.any(np.diff(self.frequencies) <= 0) or not self.frequencies[0] > 0:
            raise ValueError("noise frequencies must be positive and rise")

    def at(self, name, frequency):
        """Density of a spectrum at frequencies, log-log between points and flat past the ends."""
        values = np.maximum(getattr(self, name), 1e-300)
        return np.exp(np.interp(np.log(frequency), np.log(self.frequencies), np.log(values)))


def white_and_flicker(frequency, power, top=2e9):
    """Least-squares W + K/f of a power density up to top, both at least zero."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    use = frequency <= top
    if use.sum() < 2:
        raise ValueError("at least two noise points are needed below the top frequency")
    basis = np.column_stack([np.ones(use.sum()), 1.0 / frequency[use]])
    weights = 1.0 / power[use]
    solution, _, _, _ = np.linalg.lstsq(basis * weights[:, None], power[use] * weights, rcond=None)
    return max(solution[0], 0.0), max(solution[1], 0.0)


@dataclass
class Parameters:
    """Block figures of one corner, as the model uses them."""

    corner: str
    vdd: float
    controls: np.ndarray          # vctrl points of the delay table (V)
    delays: np.ndarray            # line delay, tap 0 to tap 8, [band, point] (s)
    pump_controls: np.ndarray     # vctrl points of the pump table (V)
    pump_up_current: np.ndarray   # up current into vctrl (A)
    pump_down_current: np.ndarray  # down current out of vctrl (A)
    capacitance: float            # loop capacitance on vctrl (F)
    reset_width: float            # PFD reset pulse on both up and dn (s)
    noise: Noise
    preset_mid_level: float = None
    preset_fast_level: float = None
    preset_time_constant: float = 1.5e-9
    swallow_ratio: float = 0.5
    swallow_table: np.ndarray = None  # measured ratios [band, high or low pulse], NaN where not run
    # Share of a control change that the line shows at each launch from the one of its cycle on.
    # (1.0,) puts all of it on that launch, later launches see all of it after the last share.
    bias_shares: tuple = (1.0,)
    source: str = "typed-in"
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.controls = np.asarray(self.controls, dtype=float)
        self.delays = np.asarray(self.delays, dtype=float)
        self.pump_controls = np.asarray(self.pump_controls, dtype=float)
        self.pump_up_current = np.asarray(self.pump_up_current, dtype=float)
        self.pump_down_current = np.asarray(self.pump_down_current, dtype=float)
        if self.delays.shape != (BANDS, len(self.controls)):
            raise ValueError(f"delay table has shape {self.delays.shape}, expected ({BANDS}, {len(self.controls)})")
        if np.any(np.diff(self.controls) <= 0) or np.any(np.diff(self.pump_controls) <= 0):
            raise ValueError("control points must rise")
        if not np.all(self.delays > 0):
            raise ValueError("every line delay must be positive")
        if len(self.pump_up_current) != len(self.pump_controls) or \
                len(self.pump_down_current) != len(self.pump_controls):
            raise ValueError("pump currents need one value per pump control point")
        if not self.capacitance > 0 or not self.reset_width >= 0:
            raise ValueError("loop capacitance must be positive and reset width not negative")
        if self.swallow_table is not None:
            self.swallow_table = np.asarray(self.swallow_table, dtype=float)
            if self.swallow_table.shape != (BANDS, 2):
                raise ValueError(f"swallow table has shape {self.swallow_table.shape}, expected ({BANDS}, 2)")
            if np.any(self.swallow_table[np.isfinite(self.swallow_table)] <= 0):
                raise ValueError("swallow ratios must be positive")
        self.bias_shares = tuple(float(share) for share in np.atleast_1d(self.bias_shares))
        if not self.bias_shares or not all(math.isfinite(share) for share in self.bias_shares):
            raise ValueError(f"bias shares {self.bias_shares} must be finite and at least one")
        if abs(self.bias_shares[-1] - 1.0) > BIAS_SHARE_END:
            raise ValueError(f"the last bias share {self.bias_shares[-1]:.3f} is not within {BIAS_SHARE_END} of 1")
        if self.preset_mid_level is None:
            self.preset_mid_level = self.vdd / 2
        if self.preset_fast_level is None:
            self.preset_fast_level = 0.7 * self.vdd
        # Interpolate log delay, so the curve stays positive and monotonic between points.
        self._curves = [PchipInterpolator(self.controls, np.log(self.delays[band]), extrapolate=True)
                        for band in range(BANDS)]
        self._slopes = [curve.derivative() for curve in self._curves]

    # Nominal figures

    @classmethod
    def nominal(cls, corner_name):
        """Typed-in figures of a corner for tests and the logic bench, no simulation.

        The mid-window delays, control shapes, pump currents and reset widths follow the first
        loop's block benches, and the band spread of 2.5 is the plan's. None of them is a
        measurement of the present netlists.
        """
        table = {
            # vdd, band 0 mid delay, delay ratio at the window's low and high ends, pump at mid,
            # loop capacitance, reset width, preset time constant
            "tt": (0.700, 0.75e-9, 1.30, 0.80, 20.3e-6, 0.21e-12, 47e-12, 1.4e-9),
            "ss": (0.665, 0.95e-9, 1.21, 0.887, 16.1e-6, 0.24e-12, 66e-12, 2.0e-9),
            "ff": (0.735, 0.53e-9, 1.465, 0.80, 26.1e-6, 0.18e-12, 35e-12, 1.0e-9),
        }
        if corner_name not in table:
            raise ValueError(f"no nominal parameters for corner '{corner_name}'")
        vdd, middle_delay, low_ratio, high_ratio, pump, capacitance, reset, preset_tau = table[corner_name]

        # Control shape, log delay quadratic in the window
        low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
        middle, half = (low + high) / 2, (high - low) / 2
        slope = (math.log(low_ratio) - math.log(high_ratio)) / (2 * half)
        bend = (math.log(low_ratio) + math.log(high_ratio)) / (2 * half ** 2)
        inside = middle + half * np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
        shape = np.exp(-slope * (inside - middle) + bend * (inside - middle) ** 2)

        # Rails flatten, the minimum-current leg at 0 V and the switches at vdd
        controls = np.concatenate([[0.0], inside, [vdd]])
        shape = np.concatenate([[1.1 * shape[0]], shape, [0.9 * shape[-1]]])
        delays = np.array([middle_delay * (1 + 0.1 * band) * shape for band in range(BANDS)])

        # Pump follows the line current, which goes as one over the delay. Each source loses its
        # current within 0.15 V of its own rail.
        pump_controls = np.linspace(0.0, vdd, 15)
        following = pump * np.interp(middle, controls, shape) / np.interp(pump_controls, controls, shape)
        up = following * np.clip((vdd - pump_controls) / 0.15, 0, 1) * 1.005
        down = following * np.clip(pump_controls / 0.15, 0, 1)

        # Noise typed in from one model bench run at tt, the same at every corner
        frequencies = np.logspace(5, 10, 26)
        bias = (2.5e-16) ** 2 * (1 + 1e5 / frequencies) / (1 + (frequencies / 1.5e9) ** 2)
        pump = (4e-12) ** 2 * (1 + 1.25e5 / frequencies)
        noise = Noise(frequencies=frequencies, stage_white_s=0.28e-12, line_flicker_s2=4.3e-29,
                      bias_line_s2=bias, pump_up_a2=pump, pump_down_a2=0.7 * pump)
        return cls(corner=corner_name, vdd=vdd, controls=controls, delays=delays, pump_controls=pump_controls,
                   pump_up_current=up, pump_down_current=down, capacitance=capacitance, reset_width=reset,
                   noise=noise, preset_time_constant=preset_tau, source="typed-in")

    def copy(self, **changes):
        return replace(self, **changes)

    # Line

    @property
    def window(self):
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    def line_delay(self, band, vctrl):
        """Tap 0 to tap 8 delay of a band at a control voltage (s)."""
        return float(np.exp(self._curves[self._band(band)](self._clip(vctrl))))

    def kdl(self, band, vctrl):
        """Line delay gain -dD/dvctrl, positive (s/V)."""
        return -float(self._slopes[self._band(band)](self._clip(vctrl))) * self.line_delay(band, vctrl)

    def swallow(self, band):
        """Swallow ratios of a band for the high and low pulse, measured where the table has them."""
        if self.swallow_table is not None and np.all(np.isfinite(self.swallow_table[self._band(band)])):
            return tuple(self.swallow_table[self._band(band)])
        return self.swallow_ratio

    # Pump

    def pump_up(self, vctrl):
        return float(np.interp(self._clip(vctrl), self.pump_controls, self.pump_up_current))

    def pump_down(self, vctrl):
        return float(np.interp(self._clip(vctrl), self.pump_controls, self.pump_down_current))

    def pump_current(self, vctrl):
        return 0.5 * (self.pump_up(vctrl) + self.pump_down(vctrl))

    # Loop

    def gain(self, freq_hz, band, vctrl):
        """G = Kdl·Icp/C, the share of a phase error corrected in one reference cycle.

        The pump runs for the error itself, so G does not depend on the reference frequency.
        """
        return self.kdl(band, vctrl) * self.pump_current(vctrl) / self.capacitance

    def decay_gain(self, freq_hz, band, vctrl):
        """1 - r, where r is the largest root of the loop recursion with the bias shares.

        With all of each correction on its own launch it is G.
        """
        return lagged_gain(self.gain(freq_hz, band, vctrl), self.bias_shares)

    def bandwidth_hz(self, freq_hz, band, vctrl):
        """Bandwidth from the larger of G and the loop's decay gain with the bias shares.

        The shares make a stable loop decay faster than G. Where G is so large that they make it ring or
        grow, 1 - |r| no longer tells how fast the loop corrects, and G stays the bound.
        """
        gain = self.gain(freq_hz, band, vctrl)
        return max(gain, lagged_gain(gain, self.bias_shares)) * freq_hz / (2 * math.pi)

    def search_band(self, freq_hz, duty=0.5, vctrl=None):
        """Band that the binary search keeps: the slowest code that reads short at the mid preset."""
        period = 1.0 / freq_hz
        level = self.preset_mid_level if vctrl is None else vctrl
        code = 0
        for bit in (8, 4, 2, 1):
            trial = code | bit
            bits, early = detector_word(self.line_delay(trial, level), period, duty, self.swallow(trial))
            if reads_short(bits, early):
                code = trial
        return code

    def lock_control(self, freq_hz, band):
        """Control voltage at which the band's line spans one period, None when out of reach."""
        period = 1.0 / freq_hz

        def error(vctrl):
            return math.log(self.line_delay(band, vctrl) / period)

        if error(0.0) * error(self.vdd) > 0:
            return None
        return brentq(error, 0.0, self.vdd, xtol=1e-7)

    def lock_points(self, freq_hz, duty=0.5):
        """Band the search chooses and the control where its line spans one period (None if none)."""
        band = self.search_band(freq_hz, duty)
        return band, self.lock_control(freq_hz, band)

    # Helpers

    def _clip(self, vctrl):
        return min(max(float(vctrl), 0.0), self.vdd)

    @staticmethod
    def _band(band):
        band = int(band)
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        return band


# Delay of the correction through the bias

def bias_weights(shares):
    """Part of a control change that first reaches each launch, from the cumulative shares."""
    shares = np.asarray(shares, dtype=float)
    return np.diff(np.concatenate([[0.0], shares[:-1], [1.0]]))


def lagged_gain(gain, shares):
    """1 - |largest root| of e(n+1) = e(n) - G sum_k w_k e(n-k), w from the bias shares.

    The characteristic polynomial is z^m - z^(m-1) + G sum_k w_k z^(m-1-k), with m weights.
    """
    weights = bias_weights(shares)
    coefficients = np.concatenate([[1.0, -1.0 + gain * weights[0]], gain * weights[1:]])
    roots = np.roots(coefficients)
    return 1.0 - float(np.max(np.abs(roots)))


def lag_transfer(shares, z):
    """W(z) = sum_k w_k z^-k, how a control change reaches the line seen by the launches."""
    weights = bias_weights(shares)
    return sum(weight * z ** -index for index, weight in enumerate(weights))


# Plant

class Plant:
    """The analog loop as the logic sees it, advanced one reference cycle at a time.

    Set band, pd_en, mode, preset_mid and preset_fast before a step. They take effect just after
    the rising edge of tap 0 that opens the step, where the detector samples the line. The delay of
    an edge is taken at the moment it passes tap 4, the middle of the line.

    The line follows the control through the bias shares. A change of the control since the last launch
    passed tap 4 reaches the next launch with the first share, the launch after it with the second and
    so on. So a pump pulse at a reference edge reaches the launch of that edge with the first share.
    """

    def __init__(self, params, freq_hz, duty, vctrl):
        self.params = params
        self.band = 0
        self.pd_en = 0
        self.mode = 0
        self.preset_mid = 0
        self.preset_fast = 0
        self.vctrl = float(vctrl)
        self.period = 1.0 / freq_hz
        self.duty = duty
        self.reference_running = True
        self.reference_level = 0
        self.time = 0.0
        self.cycle = 0

        # PFD state
        self.up = 0
        self.dn = 0
        self.released = False
        self.reset_until = None
        self.up_time = 0.0
        self.dn_time = 0.0

        # Edges in flight: heap of (time, order, kind, launch)
        self._events = []
        self._order = 0

        # Control when each recent launch passed tap 4, newest last
        self._samples = [self.vctrl] * len(params.bias_shares)
        self._sampled = False

        self.delay = params.line_delay(self.band, self.vctrl)
        self._last_delay = self.delay
        self._armed = False
        self.phase_error = self.period - self.delay
        swallow = params.swallow(self.band)
        self.silent = line_silent(self.delay, self.period, self.duty, swallow)
        self.bits, self.early = detector_word(self.delay, self.period, self.duty, swallow)
        self.outside = self._outside()
        self.up_long = False

    # Reference

    def stop_reference(self, level):
        """Stops the reference at a level (0 or 1). Edges already in the line still arrive."""
        self.reference_running = False
        self.reference_level = int(bool(level))

    def start_reference(self, freq_hz, duty):
        """Restarts the reference. Its first rising edge opens the next step."""
        self.period = 1.0 / freq_hz
        self.duty = duty
        self.reference_running = True

    # Step

    def step(self):
        """Advances one reference period and returns self."""
        params = self.params
        start = self.time
        stop = start + self.period
        self.up_time = 0.0
        self.dn_time = 0.0
        self._sampled = False

        # Sample the detector
        if self.reference_running:
            delay_now = self.line_delay()
            swallow = params.swallow(self.band)
            self.silent = line_silent(delay_now, self.period, self.duty, swallow)
            self.bits, self.early = detector_word(delay_now, self.period, self.duty, swallow)

        # Apply inputs
        if not self.pd_en:
            self._clear_pfd()
            self._armed = False
        elif not self._armed:
            self._armed = True
            self.released = False

        # Launch this cycle's edge. A silent line still toggles tap 0, but no edge reaches tap 4.
        if self.reference_running:
            self._tap0_edge(start)
            if not self.silent:
                delay_start = self.line_delay()
                self._push(start + delay_start / 2, "tap4", start)

        # Run events of this cycle
        now = start
        while self._events and self._events[0][0] < stop:
            when, _, kind, launch = heapq.heappop(self._events)
            self._integrate(now, when)
            now = when
            self._event(kind, when, launch)
        self._integrate(now, stop)

        # A step with no launch at tap 4 still ages the changes
        if not self._sampled:
            self._sample()
        self.time = stop
        self.cycle += 1
        self.delay = self.line_delay()
        if self.reference_running:
            self.phase_error = self.period - self._last_delay
        self.outside = self._outside()
        self.up_long = abs(self.up_time - self.dn_time) > self.period / 16
        return self

    # Events

    def _push(self, when, kind, launch):
        self._order += 1
        heapq.heappush(self._events, (when, self._order, kind, launch))

    def line_control(self):
        """Control that the line shows now, the recent changes taken in by their bias shares."""
        shares = self.params.bias_shares
        if len(shares) == 1 and shares[0] == 1.0:
            return self.vctrl
        # Changes since the last launch, between the two launches before, and so on
        points = self._samples + [self.vctrl]
        changes = np.diff(points)[::-1]
        missing = sum((1.0 - share) * change for share, change in zip(shares, changes))
        return self.vctrl - missing

    def line_delay(self):
        return self.params.line_delay(self.band, self.line_control())

    def _sample(self):
        self._samples = self._samples[1:] + [self.vctrl]
        self._sampled = True

    def _event(self, kind, when, launch):
        if kind == "tap4":
            delay = self.line_delay()
            self._sample()
            self._last_delay = delay
            self._push(launch + delay, "tap8", launch)
            if self._armed and not self.released:
                self.released = True
        elif kind == "tap8":
            self._pfd_input("dn", when)
        elif kind == "reset":
            if self.reset_until is not None and when >= self.reset_until:
                self.up = 0
                self.dn = 0
                self.reset_until = None

    def _tap0_edge(self, when):
        self._pfd_input("up", when)

    def _pfd_input(self, side, when):
        if not (self.pd_en and self.released) or self.reset_until is not None:
            return
        setattr(self, side, 1)
        if self.up and self.dn:
            self.reset_until = when + self.params.reset_width
            self._push(self.reset_until, "reset", None)

    def _clear_pfd(self):
        self.up = 0
        self.dn = 0
        self.released = False
        self.reset_until = None
        self._events = [event for event in self._events if event[2] != "reset"]
        heapq.heapify(self._events)

    # Pump and presets

    def _integrate(self, begin, end):
        span = end - begin
        if span <= 0:
            return
        params = self.params
        if self.up:
            self.up_time += span
        if self.dn:
            self.dn_time += span

        # Pump charge, in slices so the currents follow vctrl near a rail
        if self.up or self.dn:
            slices = max(1, int(math.ceil(span / 50e-12)))
            piece = span / slices
            for _ in range(slices):
                current = self.up * params.pump_up(self.vctrl) - self.dn * params.pump_down(self.vctrl)
                self.vctrl = min(max(self.vctrl + current * piece / params.capacitance, 0.0), params.vdd)

        # Presets pull vctrl through their switches
        target = None
        if self.preset_fast:
            target = params.preset_fast_level
        if self.preset_mid:
            target = params.preset_mid_level
        if target is not None:
            self.vctrl = target + (self.vctrl - target) * math.exp(-span / params.preset_time_constant)

    def _outside(self):
        low, high = self.params.window
        return not low <= self.vctrl <= high


# Random jitter

def sensitivity_integrals(points):
    """Area (s/A) and square integral (s²/(A²·s)) of a sensitivity given as rows of time and s/C."""
    points = np.asarray(points, dtype=float)
    order = np.argsort(points[:, 0])
    offsets, values = points[order, 0], points[order, 1]
    return float(np.trapezoid(values, offsets)), float(np.trapezoid(values ** 2, offsets))


def noise_from_sensitivity(frequency, spectra, sensitivity, bias_stage=None):
    """Stage jitter (s rms), line flicker coefficient (s²) and bias line-delay noise (s²/Hz).

    spectra holds the noise current densities (A²/Hz) of the stage's own devices ("stage") and of
    the bias ("bias") for the falling ("fall") and rising ("rise") runs. sensitivity holds, for the
    stage's internal node ("mid") and output ("out"), rows of kick time and edge shift per charge
    (s/C). The internal node falls through its N path and the output rises through its P path, so
    the falling run's noise goes with the internal node and the rising run's with the output.
    bias_stage is one stage's delay noise from the bias (s²/Hz) with both paths weighed together.
    Without it the two paths are taken as fully correlated, which bounds it from above.
    """
    weights = {}
    for node, edge in (("mid", "fall"), ("out", "rise")):
        area, square = sensitivity_integrals(sensitivity[node])
        weights[node] = {"area": area, "square": square, "edge": edge}
    variance, flicker = 0.0, 0.0
    bias_amplitude = np.zeros_like(frequency)
    for node, weight in weights.items():
        own = spectra[weight["edge"]]["stage"]
        white, coefficient = white_and_flicker(frequency, own)
        variance += weight["square"] * white / 2
        flicker += STAGES * weight["area"] ** 2 * coefficient
        bias_amplitude += abs(weight["area"]) * np.sqrt(spectra[weight["edge"]]["bias"])
    # Bias noise reaches every stage at once, so the stages' amplitudes add.
    if bias_stage is None:
        bias_line = (STAGES * bias_amplitude) ** 2
    else:
        bias_line = STAGES ** 2 * np.asarray(bias_stage, dtype=float)
    return math.sqrt(variance), flicker, bias_line, weights


def loop_response(params, freq_hz, band, vctrl, frequency):
    """Line error from a line disturbance (high pass) and from a pump charge (s/C), per frequency.

    With the bias shares W(z) the high pass is |(z - 1)/(z - 1 + G·W(z))|², and a pump charge reaches the line
    through W(z) as well.
    """
    gain = params.gain(freq_hz, band, vctrl)
    z = np.exp(2j * np.pi * np.asarray(frequency) / freq_hz)
    # A correction reaches the line through the bias shares, W(z), and so does a pump charge.
    lag = lag_transfer(params.bias_shares, z)
    high_pass = np.abs((z - 1) / (z - 1 + gain * lag)) ** 2
    charge = (params.kdl(band, vctrl) / params.capacitance) ** 2 * np.abs(lag) ** 2 / np.abs(z - 1 + gain * lag) ** 2
    return high_pass, charge


def jitter_spectra(params, freq_hz, band, vctrl, frequency, tap=STAGES - 1):
    """Timing noise density of a tap's edge against the reference (s²/Hz), by source.

    An edge reaches tap k after k eighths of a period, so it averages line noise over that time
    (the sinc weight). The pump acts once a cycle, so its charge is a sampled sequence and is
    counted up to half the reference frequency only. White stage jitter is spread evenly up to
    half the output frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    noise = params.noise
    share = tap / STAGES
    period = 1.0 / freq_hz
    high_pass, charge = loop_response(params, freq_hz, band, vctrl, frequency)
    average = np.sinc(frequency * share * period) ** 2

    # Stage white jitter, stage 0 and the stages up to the tap
    output = 4 * freq_hz
    white = (tap + 1) * noise.stage_white_s ** 2 * 2 / output * (frequency <= output / 2)

    # Line delay noise, corrected by the loop
    flicker = share ** 2 * noise.line_flicker_s2 / frequency * high_pass * average
    bias = share ** 2 * noise.at("bias_line_s2", frequency) * high_pass * average

    # Pump charge noise during the reset pulse
    on = params.reset_width
    up_white, _ = white_and_flicker(noise.frequencies, noise.pump_up_a2)
    down_white, _ = white_and_flicker(noise.frequencies, noise.pump_down_a2)
    slow = np.maximum(noise.at("pump_up_a2", frequency) - up_white, 0) + \
        np.maximum(noise.at("pump_down_a2", frequency) - down_white, 0)
    charge_density = on ** 2 * slow + (up_white + down_white) * on / freq_hz
    pump = share ** 2 * charge * charge_density * (frequency <= freq_hz / 2)
    return {"stage white": white, "stage flicker": flicker, "bias": bias, "pump": pump}


def random_jitter(params, freq_hz, band, vctrl, low=1e5, high=2e9, tap=STAGES - 1, points=2000):
    """rms added jitter of a tap's edge by source, and in total, integrated from low to high (s).

    This is an estimate from simulated sensitivities and device noise. Line noise above high is
    still counted, because each edge samples it and folds it below half the reference frequency.
    """
    top = max(high, params.noise.frequencies[-1])
    frequency = np.logspace(math.log10(low), math.log10(top), points)
    spectra = jitter_spectra(params, freq_hz, band, vctrl, frequency, tap)
    inside = frequency <= high
    result = {}
    for name, density in spectra.items():
        use = inside if name in ("stage white", "pump") else np.ones_like(inside)
        result[name] = math.sqrt(np.trapezoid(density[use], frequency[use]))
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


# Start-up sequence

def logic_reads_short(bits, early):
    """Short line as the logic decodes it: taps 1 to 3 read 0 and taps 5 to 8 rise to a 1."""
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    return not (tap1 or tap2 or tap3) and early == 1 and (not tap5 or tap6) and (not tap6 or tap7)


class Sequence:
    """The logic's start-up, lock and restart rules, one logic clock edge a call.

    Each call runs eight reference cycles and then one rising edge of the logic clock, with the
    register updates of the logic's sequencer at that edge. Reset is released at the start, so the
    first edge comes a whole logic cycle later, which is the latest it can come. The logic leaves
    reset on the second edge and sees the enable register two edges after that. The word reaches
    the sequencer through a two-flop synchroniser, so the word used at edge k is the one sampled at
    edge k - 2. Latencies are in logic cycles.
    """

    RESET_SYNC_CYCLES = 2
    ENABLE_SYNC_CYCLES = 2
    MID_PRESET_CYCLES = 3
    SEARCH_STEP_CYCLES = 3
    FAST_PRESET_CYCLES = 4
    ARM_CYCLES = 16
    LOCK_CYCLES = 16
    WRONG_CYCLES = 2
    RAIL_CYCLES = 16
    SYNC_CYCLES = 2
    REFERENCE_PER_LOGIC = 8
    # The lock port crosses to pclk through two flops, two cycles of the slowest pclk at most.
    PCLK_SLOWEST_HZ = 25e6
    LOCK_SYNC_PCLK_CYCLES = 2

    def __init__(self, plant, start_band=0):
        self.plant = plant
        self.start_band = start_band
        self.start_time = plant.time
        self.logic_cycle = 0
        self.state = "reset"
        self.counter = 0
        self.bit_index = 0
        self.step_wait = 0
        self.confirm = False
        self.outward = False
        self.armed = False
        self.failed_start = False
        self.good_count = 0
        self.wrong_count = 0
        self.outside_count = 0
        self.long_count = 0
        self.locked = False
        self.calibration_failure = False
        self.lock_cycle = None
        self.pd_enable_cycle = None
        self.failed_starts = 0
        self.searches = 0
        self.events = []
        self.history = []
        self._flags = []

        # Reset values of the outputs
        plant.band = 0
        plant.pd_en = 0
        plant.mode = 0
        plant.preset_mid = 1
        plant.preset_fast = 0

    def events_failed(self):
        return any(reason == "failed start" for _, reason in self.events)

    def lock_time(self):
        """Reset release until the lock port rises, None before lock."""
        if self.lock_cycle is None:
            return None
        logic = self.lock_cycle * self.REFERENCE_PER_LOGIC * self.plant.period
        return logic + self.LOCK_SYNC_PCLK_CYCLES / self.PCLK_SLOWEST_HZ

    def settled_time(self, limit):
        """Time after which the PFD stays enabled and the phase error within limit, None if never."""
        settled = None
        for when, error, enabled in self.history:
            if not enabled or abs(error) > limit:
                settled = None
            elif settled is None:
                settled = when
        return settled

    # Logic cycle

    def tick(self, wrong_word=False):
        """Runs eight reference cycles, then one logic clock edge. wrong_word forces a wrong word."""
        plant = self.plant
        for _ in range(self.REFERENCE_PER_LOGIC):
            plant.step()
            self.history.append((plant.time, plant.phase_error, plant.pd_en))
        self.logic_cycle += 1
        edge = self.logic_cycle

        # Reset synchroniser
        if edge <= self.RESET_SYNC_CYCLES:
            return self

        # Flag synchroniser, cleared while in reset
        self._flags.append(((plant.bits, plant.early), plant.outside, plant.up_long))
        if len(self._flags) <= self.SYNC_CYCLES:
            seen = (((0, 0, 0, 0, 0, 0), 0), False, False)
        else:
            seen = self._flags[-1 - self.SYNC_CYCLES]
        (bits, early), outside, long_pulse = seen
        enable = edge > self.RESET_SYNC_CYCLES + self.ENABLE_SYNC_CYCLES
        self._edge(bits, early, outside, long_pulse, enable, wrong_word)
        return self

    def _edge(self, bits, early, outside, long_pulse, enable, wrong_word):
        plant = self.plant

        # Word decode
        one_period = reads_one_period(bits) and not wrong_word
        short_line = logic_reads_short(bits, early)
        no_delay = not any(bits) and not early
        reads_long = not short_line
        long_line = not short_line and not no_delay

        # Counters of the running loop
        good_next = min(self.good_count + 1, self.LOCK_CYCLES) if (one_period and not outside and not long_pulse) else 0
        wrong_next = 0 if one_period else min(self.wrong_count + 1, self.WRONG_CYCLES)
        outside_next = min(self.outside_count + 1, self.RAIL_CYCLES) if outside else 0
        long_next = min(self.long_count + 1, self.RAIL_CYCLES) if long_pulse else 0
        rail_failure = outside_next == self.RAIL_CYCLES or long_next == self.RAIL_CYCLES

        if not enable:
            self.state = "idle"
            self.counter = 0
            self.armed = False
            self.failed_start = False
            plant.band = self.start_band
            plant.pd_en, plant.preset_mid, plant.preset_fast = 0, 1, 0
            self.locked = False
            self.calibration_failure = False
            return

        if self.state in ("idle", "reset"):
            self.state = "preset_mid"
            self.counter = 0
            plant.band = self.start_band
            plant.preset_mid = 1

        elif self.state == "preset_mid":
            self.counter += 1
            if self.counter == self.MID_PRESET_CYCLES:
                self.state = "search"
                self.searches += 1
                plant.band = 8
                self.bit_index = 3
                self.step_wait = 0
                self.confirm = False

        elif self.state == "search":
            # One cycle for the line and two for the synchroniser, then decide
            self.step_wait += 1
            if self.step_wait == self.SEARCH_STEP_CYCLES:
                self.step_wait = 0
                following = plant.band
                if reads_long:
                    following &= ~(1 << self.bit_index)
                if self.bit_index:
                    following |= 1 << (self.bit_index - 1)
                if self.confirm:
                    self.outward = reads_long
                    self._begin_fast_preset()
                else:
                    plant.band = following
                    if self.bit_index:
                        self.bit_index -= 1
                    elif following == 0:
                        # Code 0 itself has not been tried yet
                        self.confirm = True
                    else:
                        self.outward = following == BANDS - 1
                        self._begin_fast_preset()
                    if self.state == "preset_fast" or self.confirm:
                        self.events.append((self.logic_cycle, f"band {following}"))

        elif self.state == "preset_fast":
            self.counter += 1
            if self.counter == self.FAST_PRESET_CYCLES:
                # Mask mode from the settled word, then start the PFD
                self.state = "run"
                plant.mode = int(long_line)
                plant.pd_en = 1
                plant.preset_fast = 0
                self.pd_enable_cycle = self.logic_cycle
                self.counter = 0
                self.armed = False
                self.good_count = self.wrong_count = self.outside_count = self.long_count = 0

        elif self.state == "run":
            self.good_count = good_next
            if not self.armed:
                self.counter += 1
                if self.counter == self.ARM_CYCLES:
                    self.armed = True
            else:
                self.wrong_count = wrong_next
                self.outside_count = outside_next
                self.long_count = long_next
                if self.locked and wrong_next == self.WRONG_CYCLES:
                    self.events.append((self.logic_cycle, "loss of lock"))
                    self.locked = False
                    self.failed_start = True
                    self._stop_pfd()
                    self._begin_fast_preset(keep_mid=True)
                elif self.locked and rail_failure:
                    self.events.append((self.logic_cycle, "control outside the window or long pulses"))
                    self.locked = False
                    self.failed_start = False
                    self._stop_pfd()
                    self._begin_mid_preset()
                elif not self.locked and (wrong_next == self.WRONG_CYCLES or rail_failure):
                    self.events.append((self.logic_cycle, "failed start"))
                    self.failed_starts += 1
                    self._stop_pfd()
                    if not self.failed_start:
                        self.failed_start = True
                        self._begin_fast_preset(keep_mid=True)
                    elif self.outward:
                        self.state = "failed"
                        self.calibration_failure = True
                        plant.preset_mid = 1
                        self.events.append((self.logic_cycle, "calibration failure"))
                    else:
                        self.failed_start = False
                        self._begin_mid_preset()
                elif not self.locked and good_next == self.LOCK_CYCLES:
                    self.locked = True
                    self.failed_start = False
                    self.lock_cycle = self.logic_cycle
                    self.events.append((self.logic_cycle, "lock"))

        elif self.state == "failed":
            plant.pd_en = 0
            plant.preset_mid = 1

    # Phases

    def _stop_pfd(self):
        self.plant.pd_en = 0
        self.armed = False
        self.counter = 0

    def _begin_mid_preset(self):
        self.state = "preset_mid"
        self.counter = 0
        self.plant.preset_mid = 1

    def _begin_fast_preset(self, keep_mid=False):
        """Fast preset. From the search the mid preset ends here, after a failed start it is already off."""
        self.state = "preset_fast"
        self.counter = 0
        if not keep_mid:
            self.plant.preset_mid = 0
        self.plant.preset_fast = 1
