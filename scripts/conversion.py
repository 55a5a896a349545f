"""Bit clock, counting window and density formula of the channel, shared by the transistor and model readings."""

import numpy as np

CLOCK_HZ = 1e6          # bit clock
FIRST_RISING_S = 0.5e-6  # first rising clock edge after the preset at t = 0
CYCLES = 256            # counted cycles
WINDOW_START = 1        # index of the falling edge that opens the window (0 is the first one)
VCM = 0.45              # common-mode reference, V
SHIFT = 0.075           # designed rest level of vp above vcm, V
SPAN = 1.02             # change of vp from all zeros to all ones, V


class WindowError(Exception):
    pass


def period():
    return 1.0 / CLOCK_HZ


def window_end_s():
    """Time of the falling edge that closes the window, on the ideal clock."""
    return FIRST_RISING_S + period() * (WINDOW_START + CYCLES + 0.5)


def window(falling, record_end):
    """Indices (first, last) of the falling edges that bound the counted window.

    The window opens at falling edge WINDOW_START after the preset and closes CYCLES edges later. A
    window that would close after the record, or within a quarter period of its end, fails.
    """
    falling = np.asarray(falling, float)
    last = WINDOW_START + CYCLES
    if falling.size <= last:
        raise WindowError(f"the record holds {falling.size} falling edges, and the window needs {last + 1}")
    if falling[last] + period() / 4 > record_end:
        raise WindowError("the window closes after the record ends")
    return WINDOW_START, last


def corrected_count(bits, vi_start, vi_end, step):
    """Ones among the CYCLES bits that drive the DAC in the window, corrected by the charge that the
    integrator kept: vi falls by step for every one more than the input balances.

    bits holds the bit after each falling edge of the window (CYCLES values), vi_start and vi_end are
    vi at the falling edges that open and close it, and step is T (vd_high - vd_low) / (Rdac Cint).
    """
    bits = np.asarray(bits)
    if bits.size != CYCLES:
        raise WindowError(f"the window holds {bits.size} bits, not {CYCLES}")
    if not step > 0:
        raise WindowError("the integrator step must be positive")
    return float(np.count_nonzero(bits) + (vi_end - vi_start) / step)


def expected_density(vp_mean, vcm=VCM):
    """Ones density that a mean vp calls for."""
    return 0.5 + (vcm + SHIFT - vp_mean) / SPAN


def error_pct(density, reference, full_scale_volts):
    """Density difference in % of full scale, where full_scale_volts is the change of vp at full-scale
    current (full-scale current times the transimpedance of the same corner)."""
    if not full_scale_volts > 0:
        raise WindowError("the full-scale swing of vp must be positive")
    return (density - reference) * SPAN / full_scale_volts * 100
