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


def test_swinging_period_fails():
    periods = 100e-9 * (1 + 2e-3 * np.sin(2 * np.pi * np.arange(80) / 20))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    with pytest.raises(meter.MeterError, match="scatter"):
        meter.measure(time, value, 1.8)


def test_late_settling_leaves_short_window():
    periods = 100e-9 * (1 + 0.05 * 0.88 ** np.arange(60))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    with pytest.raises(meter.ShortWindow, match="never settled"):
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


def test_jittered_settled_clock_is_measured():
    jitter = np.random.default_rng(7).normal(0.0, 2e-4, 80)
    periods = 100e-9 * (1 + jitter)
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, value = clock(edges)
    result = meter.measure(time, value, 1.8)
    assert result.frequency_hz == pytest.approx(10e6, rel=1e-4)


def test_scatter_ignores_a_slow_tail_and_reads_jitter():
    slow = 100e-9 * (1 + 5e-3 * 0.97 ** np.arange(80))
    assert meter.scatter(slow) < 5e-5
    readings = [meter.scatter(100e-9 * (1 + np.random.default_rng(seed).normal(0.0, 3e-4, 80)))
                for seed in range(40)]
    assert np.mean(readings) == pytest.approx(3e-4 / np.sqrt(meter.SETTLE_SPAN), rel=0.3)


# ----------------------------------------------------------------------------
# Window rule
# ----------------------------------------------------------------------------

def tail(error, decay, count=90, noise=0.0, seed=5):
    jitter = np.random.default_rng(seed).normal(0.0, noise, count) if noise else 0.0
    return 100e-9 * (1 + error * decay ** np.arange(count) + jitter)


@pytest.mark.parametrize("decay", [0.5, 0.8, 0.9, 0.95])
def test_bias_factor_matches_a_geometric_tail(decay):
    periods = tail(1e-3, decay)
    start = 30
    bound, read = meter.window_bias(periods, start, floor=0.3, noise=0.0)
    settled = 100e-9
    bias = periods[start:start + meter.WINDOW].mean() / settled - 1
    assert read == pytest.approx(decay, abs=1e-3)
    assert bound == pytest.approx(bias, rel=1e-3)


@pytest.mark.parametrize("decay", [0.75, 0.85, 0.9])
def test_window_opens_once_the_bias_is_below_tolerance(decay):
    periods = tail(0.01, decay, noise=1e-4)
    start, bound, read = meter.settled_window(periods)
    bias = periods[start:start + meter.WINDOW].mean() / 100e-9 - 1
    assert bound < meter.SETTLE_TOLERANCE
    assert abs(bias) < meter.SETTLE_TOLERANCE
    # Where the window opens later than the probes allow, the tail one period
    # earlier biases it by more than half the tolerance
    if start > meter.SETTLE_SPAN * meter.SETTLE_PROBES:
        earlier = 0.01 * decay ** (start - 1) * meter.tail_gains(decay)[0]
        assert earlier > 0.5 * meter.SETTLE_TOLERANCE


def test_slow_tail_is_refused():
    # r = 0.97 leaves 2e-4 of bias in every window of the record
    periods = tail(3e-3, 0.97)
    with pytest.raises(meter.ShortWindow, match="never settled"):
        meter.measure(*clock(10e-9 + np.concatenate([[0], np.cumsum(periods)])), 1.8)


def test_slow_tail_is_refused_under_jitter():
    periods = tail(3e-3, 0.97, noise=1e-4)
    assert meter.settled_window(periods) is None


def test_slow_tail_is_refused_at_a_looser_tolerance():
    # r = 0.97 leaves at least 1.6e-3 in every window, against 5e-4
    assert meter.settled_window(tail(1.5e-2, 0.97, noise=1e-4), tolerance=5e-4) is None


def overshooting_record():
    """A start 0.1% short, an overshoot of 1.2e-4 that changes sign, then a settled loop."""
    offsets = np.concatenate([np.full(6, -1e-3), np.full(6, 1.2e-4), np.full(6, 2.6e-5), np.zeros(40)])
    return 100e-9 * (1 + offsets + np.random.default_rng(3).normal(0.0, 2e-5, len(offsets)))


def test_overshoot_within_a_quarter_of_the_tolerance_is_noise():
    start, bound, _ = meter.settled_window(overshooting_record(), tolerance=5e-4)
    assert start == meter.SETTLE_SPAN * meter.SETTLE_PROBES
    assert bound < 5e-4


def test_overshoot_past_a_quarter_of_the_tolerance_waits():
    start, _, _ = meter.settled_window(overshooting_record(), tolerance=1e-4)
    assert start > meter.SETTLE_SPAN * meter.SETTLE_PROBES


def test_drift_towards_the_window_reads_no_decay():
    periods = 100e-9 * (1 + 2e-5 * np.arange(90))
    bound, decay = meter.window_bias(periods, 30, noise=0.0)
    assert decay == 1.0 and bound == float("inf")


def test_probes_that_rise_towards_the_window_read_no_decay():
    periods = tail(1e-3, 0.8)
    periods[:18] = 100e-9 * (1 + 1e-3 * np.linspace(0, 1, 18))
    bound, decay = meter.window_bias(periods, 18, noise=0.0)
    assert decay == 1.0


def test_decay_round_trip():
    for probe in (0, 1):
        for decay in (0.3, 0.75, 0.9, 0.99):
            ratio = meter.probe_ratio(decay, probe)
            assert meter.decay_from_ratio(ratio, probe) == pytest.approx(decay, abs=1e-6)
        assert meter.decay_from_ratio(0.9 * meter.ratio_limit(probe), probe) == 1.0


def test_opening_periods_grow_with_error_and_decay():
    assert meter.opening_periods(0.0, 0.88) == meter.SETTLE_SPAN * meter.SETTLE_PROBES
    assert meter.opening_periods(0.03, 0.88) > meter.opening_periods(0.006, 0.88)
    assert meter.opening_periods(0.006, 0.9) > meter.opening_periods(0.006, 0.8)
    assert meter.opening_periods(-0.01, 0.88) == meter.opening_periods(0.01, 0.88)


def test_window_bias_needs_room():
    with pytest.raises(meter.MeterError, match="needs"):
        meter.window_bias(tail(1e-3, 0.8, count=40), 10)


# ----------------------------------------------------------------------------
# Segments and means by time
# ----------------------------------------------------------------------------

def test_segments_of_a_stepped_record_are_measured_alone():
    first = 100e-9 * (1 + 3e-3 * 0.8 ** np.arange(70))
    second = 99e-9 * (1 - 4e-3 * 0.8 ** np.arange(70))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(np.concatenate([first, second]))])
    time, value = clock(edges)
    step = edges[70]
    early = meter.measure_between(time, value, 1.8, 0.0, step)
    late = meter.measure_between(time, value, 1.8, step, edges[-2])
    assert early.period_s == pytest.approx(100e-9, rel=1e-4)
    assert late.period_s == pytest.approx(99e-9, rel=1e-4)
    assert late.window_start_s > step


def test_short_segment_fails():
    edges = regular(100e-9, 120)
    time, value = clock(edges)
    with pytest.raises(meter.ShortWindow, match="rising edges"):
        meter.measure_between(time, value, 1.8, edges[10], edges[50])
    with pytest.raises(meter.MeterError, match="past the record"):
        meter.measure_between(time, value, 1.8, edges[10], time[-1] + 1e-6)


def test_mean_by_time_over_whole_ripple_periods():
    # Periods alternate within each group of ten, as under a 1 MHz ripple near 10 MHz
    pattern = 100e-9 * (1 + 0.01 * np.where(np.arange(10) < 5, 1, -1))
    edges = 10e-9 + np.concatenate([[0], np.cumsum(np.tile(pattern, 8))])
    time, value = clock(edges)
    crossing = 0.1e-9
    frequency = meter.mean_frequency_by_time(time, value, 1.8, edges[10] + crossing,
                                             edges[50] + crossing)
    assert frequency == pytest.approx(10e6, rel=1e-9)
    half = meter.mean_frequency_by_time(time, value, 1.8, edges[10] + crossing, edges[15] + crossing)
    assert half == pytest.approx(1 / 101e-9, rel=1e-9)


def test_mean_by_time_outside_the_edges_fails():
    edges = regular(100e-9, 30)
    time, value = clock(edges)
    with pytest.raises(meter.MeterError, match="reaches past"):
        meter.mean_frequency_by_time(time, value, 1.8, 0.0, edges[5])
    with pytest.raises(meter.MeterError, match="empty"):
        meter.mean_frequency_by_time(time, value, 1.8, edges[5], edges[5])


def test_long_lock_record_reads_its_settled_end():
    # A slew over the first 80 periods, as in the lock testbench, then 60 settled periods
    slew = 100e-9 * (1 - 0.5 * np.linspace(1, 0, 80, endpoint=False))
    periods = np.concatenate([slew, tail(0.0, 0.8, count=60, noise=1e-4)])
    edges = 10e-9 + np.concatenate([[0], np.cumsum(periods)])
    result = meter.measure(*clock(edges), 1.8)
    assert result.period_s == pytest.approx(100e-9, rel=1e-4)
    assert result.window_start_s > edges[80]
