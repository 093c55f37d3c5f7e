"""Synthetic settling waves"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll  # noqa: E402


def settling_waves(errors, word, period=1e-9, vdd=0.7):
    """Waves of a settling run whose tap 8 edge n reaches the next launch errors[n] early, on a 1 ps grid."""
    enable_at = dll.enable_time(period)
    launches = enable_at - period / 4 + period * np.arange(len(errors) + 3)
    arrivals = launches[:len(errors)] + period - np.asarray(errors)
    time_axis = np.arange(0.0, launches[-1] + period, 1e-12)

    def square(rises):
        level = np.zeros_like(time_axis)
        for rise in rises:
            level += np.clip((time_axis - rise) / 10e-12, 0, 1) - np.clip((time_axis - rise - period / 2) / 10e-12, 0, 1)
        return vdd * level

    waves = {"time": time_axis, "v(xtop.tap0)": square(launches), "v(xtop.tap8)": square(arrivals),
             "v(vctrl)": np.full_like(time_axis, 0.35), "v(early)": np.zeros_like(time_axis)}
    for index, bit in enumerate(word):
        waves[f"v(word{index})"] = np.full_like(time_axis, vdd * bit)
    return waves, enable_at, launches[len(errors)] - period / 8 + period / 2
