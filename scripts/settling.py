"""Settling time of a sampled waveform, as the technique bench measures it.

"Time to 1.2 mV" runs from the start of the window (the end of the slot's gap) until the
waveform stays within the tolerance of its value at the end of the window (the end of the
slot). The last crossing of the tolerance band is found between samples by root finding on
the piecewise-linear waveform, so the result does not depend on the simulator's time points.
"""
import numpy as np
from scipy.optimize import brentq


def settling_time(t, y, t_start, t_end, tol, final=None):
    """Time from t_start until y stays within tol of its final value, up to t_end.

    final: the value to settle to; by default y at t_end. Returns 0 when y is already inside
    the band at t_start and never leaves it.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise ValueError("window outside the waveform")
    yf = np.interp(t_end, t, y) if final is None else float(final)
    inside = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inside], [t_end]))
    ew = np.abs(np.interp(tw, t, y) - yf) - tol
    out = np.nonzero(ew > 0)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k == tw.size - 1:
        return tw[-1] - t_start
    f = lambda x: abs(np.interp(x, t, y) - yf) - tol
    return brentq(f, tw[k], tw[k + 1], xtol=1e-15) - t_start


def peak_abs(t, y, t_start, t_stop):
    """Largest |y| over [t_start, t_stop], including the interpolated end points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t > t_start) & (t < t_stop)
    vals = np.concatenate((np.interp([t_start, t_stop], t, y), y[inside]))
    return float(np.max(np.abs(vals)))


def pair_transfer(vd, i_a, i_b):
    """Steered fraction (i_a - i_b) / (i_a + i_b) of a differential pair against its input vd,
    from a DC sweep. The currents are taken by magnitude, so either sign convention of the
    simulator's drain current works; vd must rise strictly and the pair must carry current."""
    vd = np.asarray(vd, dtype=float)
    a = np.abs(np.asarray(i_a, dtype=float))
    b = np.abs(np.asarray(i_b, dtype=float))
    if vd.size < 3 or a.shape != vd.shape or b.shape != vd.shape:
        raise ValueError("the sweep needs three or more points of vd, i_a and i_b")
    if np.any(np.diff(vd) <= 0):
        raise ValueError("the sweep's input does not rise")
    total = a + b
    if np.min(total) <= 0:
        raise ValueError("the pair carries no tail current")
    return vd, (a - b) / total


def steering(t, x, t_start, t_stop, vd, fraction):
    """Largest |steered fraction| of the pair over [t_start, t_stop] while its input is x(t),
    read off the pair's DC transfer (vd, fraction) from pair_transfer. An input beyond the
    swept range fails, since the fraction there is not known."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError("window outside the waveform")
    inside = (t > t_start) & (t < t_stop)
    xw = np.interp(np.concatenate(([t_start], t[inside], [t_stop])), t, x)
    if xw.min() < vd[0] or xw.max() > vd[-1]:
        raise ValueError("input outside the pair's swept range")
    return float(np.max(np.abs(np.interp(xw, vd, fraction))))
