"""The technique bench's settling measurement on steps whose settling times are known in
closed form."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from settling import peak_abs, settling_time  # noqa: E402


@pytest.mark.parametrize("tau,tol", [(1e-9, 1e-3), (3.3e-9, 1.2e-3), (0.5e-9, 1e-5)])
def test_exponential_step(tau, tol):
    # y = 1 - exp(-t / tau) settles to within tol of 1 at tau ln(1 / tol)
    t = np.linspace(0, 60 * tau, 20001)
    y = 1 - np.exp(-t / tau)
    got = settling_time(t, y, 0.0, t[-1], tol, final=1.0)
    assert got == pytest.approx(tau * np.log(1 / tol), rel=1e-4)


@pytest.mark.parametrize("tol", [1e-2, 1.2e-3, 1e-4])
def test_critically_damped_second_order(tol):
    # y = 1 - (1 + w t) exp(-w t); the error (1 + x) exp(-x) = tol at
    # x = -1 - W_{-1}(-tol / e), with W_{-1} the lower branch of the Lambert W function
    w = 2 * np.pi * 50e6
    t = np.linspace(0, 40 / w, 40001)
    y = 1 - (1 + w * t) * np.exp(-w * t)
    x = -1 - lambertw(-tol / np.e, -1).real
    got = settling_time(t, y, 0.0, t[-1], tol, final=1.0)
    assert got == pytest.approx(x / w, rel=1e-4)


def test_window_start_and_final_from_the_end():
    # a step that starts at t1: measured from t1, final value taken at the window's end
    tau, t1, tol = 2e-9, 5e-9, 1e-3
    t = np.linspace(0, 200e-9, 40001)
    y = 0.3 + 0.2 * np.where(t > t1, 1 - np.exp(-(t - t1) / tau), 0.0)
    got = settling_time(t, y, t1, 150e-9, tol)
    assert got == pytest.approx(tau * np.log(0.2 / tol), rel=1e-3)


def test_already_settled_is_zero():
    t = np.linspace(0, 10e-9, 101)
    assert settling_time(t, np.full_like(t, 0.5), 1e-9, 9e-9, 1e-3) == 0.0


def test_underdamped_last_crossing_is_on_the_band():
    # an underdamped step: the result is a crossing of the band, and the waveform stays inside after it
    z, w = 0.3, 2 * np.pi * 100e6
    wd = w * np.sqrt(1 - z * z)
    t = np.linspace(0, 200e-9, 200001)
    y = 1 - np.exp(-z * w * t) * (np.cos(wd * t) + z / np.sqrt(1 - z * z) * np.sin(wd * t))
    tol = 1e-3
    ts = settling_time(t, y, 0.0, t[-1], tol, final=1.0)
    assert abs(abs(np.interp(ts, t, y) - 1) - tol) < 1e-9
    assert np.all(np.abs(y[t > ts + 1e-12] - 1) <= tol + 1e-12)
    # and it lies within one half period of the envelope's own settling time
    env = np.log(1 / (tol * np.sqrt(1 - z * z))) / (z * w)
    assert env - np.pi / wd <= ts <= env


def test_peak_abs_includes_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, -2.0, 1.0, 0.0])
    assert peak_abs(t, y, 0.5, 1.5) == 2.0
    assert peak_abs(t, y, 1.5, 1.9) == pytest.approx(0.7)


def test_window_outside_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        settling_time(t, t, -1.0, 0.5, 0.1)
