# ----------------------------------------------------------------------------
# test_meter.py    Frequency meter on waveforms with known periods
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from clipfll import meter
from conftest import clock


def regular(period, count, start=10e-9):
    return start + period * np.arange(count)


def test_known_period():
    time, value = clock(regular(100e-9, 60))
    result = meter.measure(time, value, 1.8)
    assert result.frequency_hz == pytest.approx(10e6, rel=1e-6)


def test_half_frequency_is_not_doubled():
    time, value = clock(regular(200e-9, 60))
    assert meter.measure(time, value, 1.8).frequency_hz == pytest.approx(5e6, rel=1e-6)


def test_window_starts_on_a_rising_edge():
    edges = regular(100e-9, 60)
    time, value = clock(edges)
    result = meter.measure(time, value, 1.8)
    crossings = edges + 0.1e-9
    assert np.abs(crossings - result.window_start_s).min() < 1e-12
    assert np.all(np.abs(crossings + 50e-9 - result.window_start_s) > 1e-9)


def test_interpolated_crossing():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.6, 1.2, 1.8])
    assert meter.rising_edges(time, value, 0.9, 0.18)[0] == pytest.approx(1.5e-9)


def test_ringing_counts_once():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0]) * 1e-9
    value = np.array([0, 0.95, 0.85, 0.95, 1.8, 1.8, 1.8])
    assert len(meter.rising_edges(time, value, 0.9, 0.18)) == 1


def test_settling_tail_is_skipped():
    periods = 100e-9 * (1 + 0.05 * 0.6 ** np.arange(80))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    result = meter.measure(time, value, 1.8)
    assert result.period_s == pytest.approx(100e-9, rel=1e-4)
    naive = periods[:32].mean()
    assert naive / 100e-9 - 1 > 1e-3
    assert result.window_start_s > edges[10]


def test_alternating_periods_settle_on_their_mean():
    periods = 100e-9 * (1 + 1e-3 * (-1) ** np.arange(80))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    assert meter.measure(time, value, 1.8).period_s == pytest.approx(100e-9, rel=1e-6)


def test_unsettled_window_fails():
    periods = 100e-9 * (1 + 2e-3 * np.sin(2 * np.pi * np.arange(80) / 20))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    with pytest.raises(meter.MeterError, match="never settled"):
        meter.measure(time, value, 1.8)


def test_late_settling_leaves_short_window():
    periods = 100e-9 * (1 + 0.05 * 0.8 ** np.arange(60))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    with pytest.raises(meter.MeterError, match="window periods"):
        meter.measure(time, value, 1.8)


def test_too_few_edges_fail():
    time, value = clock(regular(100e-9, 40))
    with pytest.raises(meter.MeterError, match="rising edges"):
        meter.measure(time, value, 1.8)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(meter.MeterError):
        meter.measure(time, np.zeros(100), 1.8)


def test_lock_time():
    periods = np.concatenate([np.full(10, 50e-9), np.full(5, 101e-9), np.full(40, 100e-9)])
    edges = 1e-6 + np.concatenate([[0], np.cumsum(periods)])
    locked_at = edges[15]
    assert meter.lock_time(edges, 100e-9, 0.005, 0.0) == pytest.approx(locked_at)
    assert meter.lock_time(edges, 100e-9, 0.02, 0.0) == pytest.approx(edges[10])


def test_lock_time_never_locked():
    edges = np.cumsum(np.full(20, 50e-9))
    with pytest.raises(meter.MeterError):
        meter.lock_time(edges, 100e-9, 0.005, 0.0)


@pytest.mark.parametrize("before, after", [(100e-9, 101e-9), (101e-9, 100e-9)])
def test_overshoot_both_directions(before, after):
    step = after - before
    periods = after - step * 0.25 * np.cos(np.arange(30)) * 0.5 ** np.arange(30)
    periods[0] = after + 0.25 * step
    assert meter.overshoot_pct(periods, before, after) == pytest.approx(25.0, abs=0.01)


def test_no_overshoot_when_monotonic():
    periods = 101e-9 - 1e-9 * 0.6 ** np.arange(30)
    assert meter.overshoot_pct(periods, 100e-9, 101e-9) == 0.0


def test_window_mean():
    edges = regular(100e-9, 60)
    time, value = clock(edges)
    result = meter.measure(time, value, 1.8)
    current = np.where(time < result.window_start_s, 5.0, 2.0)
    assert meter.window_mean(time, current, result) == pytest.approx(2.0, rel=1e-3)


def test_measure_from_fixed_start():
    periods = np.where(np.arange(80) % 2 == 0, 99e-9, 101e-9)
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    result = meter.measure_from(time, value, 1.8, edges[10], 40)
    assert result.period_s == pytest.approx(100e-9, rel=1e-6)
    assert result.window_start_s == pytest.approx(edges[10] + 0.1e-9)


def test_measure_from_too_late_fails():
    edges = regular(100e-9, 30)
    time, value = clock(edges)
    with pytest.raises(meter.MeterError, match="are needed"):
        meter.measure_from(time, value, 1.8, edges[5], 40)


def test_jittered_settled_clock_is_measured():
    jitter = np.random.default_rng(7).normal(0.0, 2e-4, 80)
    periods = 100e-9 * (1 + jitter)
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    result = meter.measure(time, value, 1.8)
    assert result.frequency_hz == pytest.approx(10e6, rel=1e-4)


def test_noise_floor_ignores_a_slow_swing():
    swing = 100e-9 * (1 + 2e-3 * np.sin(2 * np.pi * np.arange(80) / 20))
    assert meter.noise_floor(swing) < meter.SETTLE_TOLERANCE
