"""Restart in the 800 MHz mode"""

import numpy as np

from . import measure

REF_PERIOD = 10e-9
RATIO = 8
TARGET_HZ = 800e6
COUNT_WINDOW = 32

# Whole-loop run from the stored band
CYCLES = 45
HOLD_CYCLES = 6
STEP_ERROR = 2.5e-9
SETTLE_TOLERANCE = 50e-12
FINAL_CYCLES = 5
LEADS = ("fb", "ref")


def count(frequency, ratio=RATIO):
    """Feedback cycles in the search window, counted as the controller does."""
    return int(np.floor(COUNT_WINDOW * frequency / (ratio / REF_PERIOD)))


def search(at_vmid, ratio=RATIO):
    """Binary band search on counts at vmid, then the nearer of codes c and c+1."""
    code = 0
    for bit in (8, 4, 2, 1):
        if count(at_vmid[code | bit], ratio) <= COUNT_WINDOW:
            code |= bit
    if code < 15 and abs(count(at_vmid[code + 1], ratio) - COUNT_WINDOW) < abs(count(at_vmid[code], ratio) - COUNT_WINDOW):
        code += 1
    return code


def lock_voltage(curve):
    """vctrl at which a band's tuning curve crosses the target, by linear interpolation."""
    volts = np.array(sorted(curve))
    hertz = np.array([curve[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasurementError(f"tuning curve is not monotonic: {dict(zip(volts, hertz))}")
    if not hertz[0] <= TARGET_HZ <= hertz[-1]:
        raise measure.MeasurementError(f"the band spans {hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz, not {TARGET_HZ / 1e6:.0f} MHz")
    return float(np.interp(TARGET_HZ, hertz, volts))
