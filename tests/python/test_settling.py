"""The technique bench's settling measurement on steps whose settling times are known in
closed form."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from settling import pair_transfer, peak_abs, settling_time, steering  # noqa: E402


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


def square_law_pair(vd, vov, tail):
    # steered current of a square-law pair: dI / I = (v / Vov) sqrt(1 - (v / 2 Vov)^2), all of
    # it on one side from v = sqrt(2) Vov
    x = np.clip(vd / vov, -np.sqrt(2), np.sqrt(2))
    di = tail * x * np.sqrt(1 - (x / 2) ** 2)
    return (tail + di) / 2, (tail - di) / 2


def test_steering_of_a_square_law_pair():
    vov, tail = 0.1, 35e-6
    sweep = np.linspace(-0.3, 0.3, 601)
    vd, fraction = pair_transfer(sweep, *square_law_pair(sweep, vov, tail))
    t = np.linspace(0, 10e-9, 1001)
    x = 0.12 * np.exp(-t / 2e-9)
    x1 = 0.12 * np.exp(-0.5) / vov
    got = steering(t, x, 1e-9, 6e-9, vd, fraction)
    assert got == pytest.approx(x1 * np.sqrt(1 - (x1 / 2) ** 2), rel=1e-4)
    # a negative input steers the other way by as much
    assert steering(t, -x, 1e-9, 6e-9, vd, fraction) == pytest.approx(got, rel=1e-6)
    # past sqrt(2) Vov the whole tail is on one side
    assert steering(t, 0.25 + 0 * t, 0.0, 1e-9, vd, fraction) == pytest.approx(1.0)


def test_steering_picks_the_worst_in_either_order():
    sweep = np.linspace(-0.3, 0.3, 601)
    vd, fraction = pair_transfer(sweep, *square_law_pair(sweep, 0.1, 35e-6))
    t = np.linspace(0, 4e-9, 401)
    small, large = 0.02, -0.08
    first = np.where(t < 2e-9, small, large)
    second = np.where(t < 2e-9, large, small)
    want = 0.8 * np.sqrt(1 - 0.4 ** 2)
    assert steering(t, first, 0.0, 4e-9, vd, fraction) == pytest.approx(want, rel=1e-3)
    assert steering(t, second, 0.0, 4e-9, vd, fraction) == pytest.approx(want, rel=1e-3)
    # only the window counts
    assert steering(t, first, 0.0, 1.9e-9, vd, fraction) == pytest.approx(0.2 * np.sqrt(0.99), rel=1e-3)


def test_pair_transfer_takes_either_current_sign():
    sweep = np.linspace(-0.2, 0.2, 41)
    i_a, i_b = square_law_pair(sweep, 0.1, 35e-6)
    _, f_pos = pair_transfer(sweep, i_a, i_b)
    _, f_neg = pair_transfer(sweep, -i_a, -i_b)
    assert np.allclose(f_pos, f_neg)
    assert f_pos[-1] == pytest.approx(1.0) and f_pos[0] == pytest.approx(-1.0)


def test_steering_without_a_usable_transfer_fails():
    sweep = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(ValueError):
        pair_transfer(sweep, 0 * sweep, 0 * sweep)
    with pytest.raises(ValueError):
        pair_transfer(sweep[::-1], sweep + 1, sweep + 1)
    with pytest.raises(ValueError):
        pair_transfer(sweep[:2], sweep[:2] + 1, sweep[:2] + 1)
    vd, fraction = pair_transfer(sweep, *square_law_pair(sweep, 0.1, 35e-6))
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        steering(t, 0.15 + 0 * t, 0.1, 0.5, vd, fraction)
    with pytest.raises(ValueError):
        steering(t, 0 * t, 0.5, 2.0, vd, fraction)
