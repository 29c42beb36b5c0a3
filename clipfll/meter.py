# ----------------------------------------------------------------------------
# meter.py    Frequency meter for CLK_OUT waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from clipfll import raw

SETTLE_SPAN      = 6
SETTLE_PROBES    = 3
SETTLE_TOLERANCE = 1e-4
DECAY_FLOOR      = 0.75
NOISE_FACTOR     = 2.0
QUIET_SHARE      = 0.25
SCATTER_LIMIT    = 5e-4
WINDOW           = 32
HYSTERESIS       = 0.1


class MeterError(RuntimeError):
    pass


class ShortWindow(MeterError):
    """The run ended before a settled window of the asked length."""


@dataclass
class Measurement:
    frequency_hz: float
    period_s: float
    window_start_s: float
    window_end_s: float
    edges_s: np.ndarray
    periods_s: np.ndarray
    bias_bound: float | None = None
    decay: float | None = None


def rising_edges(time, value, threshold, hysteresis):
    """Times at which value rises through threshold, linearly interpolated.

    A new rising edge is armed only after the signal has fallen below
    threshold - hysteresis, so ringing near the threshold counts once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low = threshold - hysteresis
    edges = []
    armed = bool(value[0] < threshold)
    for n in range(1, len(value)):
        if not armed:
            armed = value[n] < low
            continue
        if value[n - 1] < threshold <= value[n]:
            fraction = (threshold - value[n - 1]) / (value[n] - value[n - 1])
            edges.append(time[n - 1] + fraction * (time[n] - time[n - 1]))
            armed = False
    return np.array(edges)


# ----------------------------------------------------------------------------
# Window rule
# ----------------------------------------------------------------------------

def tail_gains(decay, span=SETTLE_SPAN, probes=SETTLE_PROBES, window=WINDOW):
    """Means of a tail e r**n (n from the window's first period) over the window and over each probe.

    Probe k covers the span periods that end k - 1 spans before the window.
    Both are in units of e.
    """
    if decay >= 1.0:
        return 1.0, [1.0] * probes
    window_gain = (1 - decay ** window) / (window * (1 - decay))
    nearest = (decay ** -span - 1) / (span * (1 - decay))
    return window_gain, [nearest * decay ** (-span * k) for k in range(probes)]


def bias_factor(decay, span=SETTLE_SPAN, window=WINDOW):
    """Window bias of a tail per unit of its nearest probe's offset from the window mean."""
    if decay >= 1.0:
        return math.inf
    window_gain, gains = tail_gains(decay, span, 1, window)
    return window_gain / (gains[0] - window_gain)


def probe_ratio(decay, probe, span=SETTLE_SPAN, window=WINDOW):
    """Offset of probe + 1 over that of probe, both from the window mean, for a tail of this decay."""
    window_gain, gains = tail_gains(decay, span, probe + 2, window)
    return (gains[probe + 1] - window_gain) / (gains[probe] - window_gain)


def ratio_limit(probe, span=SETTLE_SPAN, window=WINDOW):
    """probe_ratio as the decay tends to 1, where the tail is a straight drift."""
    middle = (span + window) / 2
    return (span * (probe + 1) + middle) / (span * probe + middle)


def decay_from_ratio(ratio, probe, span=SETTLE_SPAN, window=WINDOW):
    """Decay per period whose tail gives this ratio between neighbouring probes; 1 where none decays."""
    if not ratio > ratio_limit(probe, span, window):
        return 1.0
    low, high = 1e-3, 1 - 1e-6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if probe_ratio(middle, probe, span, window) > ratio:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def scatter(periods, span=SETTLE_SPAN, longest=WINDOW):
    """Relative rms scatter of span-period means about a straight line, over the record's second half.

    It holds the period jitter and the loop's slow wander of a few 1e-4,
    which a settled window must count as noise, while the line takes out
    what is left of a slow tail. At most the last longest periods are read,
    because a long record (the lock testbench's) still slews after its
    first half.
    """
    tail = np.asarray(periods, dtype=float)[-min(len(periods) // 2, longest):]
    count = len(tail) // span
    if count < 3:
        return 0.0
    means = tail[len(tail) - count * span:].reshape(count, span).mean(axis=1) / tail.mean()
    index = np.arange(count)
    residual = means - np.polyval(np.polyfit(index, means, 1), index)
    return float(np.sqrt(np.sum(residual ** 2) / (count - 2)))


def window_bias(periods, start, span=SETTLE_SPAN, probes=SETTLE_PROBES, window=WINDOW,
                floor=DECAY_FLOOR, noise=None, quiet=0.0):
    """Bound on the bias of the window mean from start by a settling tail, and the decay it assumes.

    Each probe is the mean of span periods before the window, taken as its
    offset from the window mean. A tail e r**n offsets the nearest probe by
    e (C - A) and the window mean by e A, so the bias is the probe's offset
    times bias_factor(r). The decay is read from neighbouring probes that
    stand clear of the scatter (and of quiet), and never taken below floor.
    Clear probes that do not fall towards the window with one sign read as
    no decay at all, so a drift is refused.
    """
    periods = np.asarray(periods, dtype=float)
    if start < span * probes or start + window > len(periods):
        raise MeterError(f"a window from period {start} needs {span * probes} periods before it and "
                         f"{window} in it, of {len(periods)}")
    if noise is None:
        noise = scatter(periods, span)
    mean = periods[start:start + window].mean()
    offsets = [periods[start - span * (k + 1):start - span * k].mean() / mean - 1 for k in range(probes)]
    level = max(NOISE_FACTOR * noise, quiet)
    decay = floor
    for probe in range(probes - 1):
        near, far = offsets[probe], offsets[probe + 1]
        if abs(far) <= level:
            if abs(near) > level:
                decay = 1.0
            continue
        if abs(near) > level and (near * far <= 0 or abs(far) <= abs(near)):
            decay = 1.0
            continue
        decay = max(decay, decay_from_ratio(abs(far) / max(abs(near), level), probe, span, window))
    return max(abs(offsets[0]), level) * bias_factor(decay, span, window), decay


def settled_window(periods, span=SETTLE_SPAN, probes=SETTLE_PROBES, window=WINDOW,
                   tolerance=SETTLE_TOLERANCE, floor=DECAY_FLOOR):
    """First window start whose bias bound lies below tolerance, with its bound and decay, or None.

    The loop's own wander scatters span means by up to about 3e-4, so a
    record that scatters by more than SCATTER_LIMIT is not a settled loop
    and fails outright. A short record's line absorbs part of that wander,
    and a second-order loop overshoots with the other sign, so probes within
    QUIET_SHARE of the tolerance also count as noise. A tail decaying by
    0.99 a period could hide there and bias the mean by 1.2 times the
    tolerance, but the loop's own slow pole decays by less than 0.9.
    """
    periods = np.asarray(periods, dtype=float)
    noise = scatter(periods, span)
    if noise > SCATTER_LIMIT:
        raise MeterError(f"the {span}-period means scatter by {noise:.1e} about their line, more than "
                         f"the {SCATTER_LIMIT:.0e} of a settled loop")
    for start in range(span * probes, len(periods) - window + 1):
        bound, decay = window_bias(periods, start, span, probes, window, floor, noise,
                                   QUIET_SHARE * tolerance)
        if bound < tolerance:
            return start, bound, decay
    return None


def opening_periods(error, decay, tolerance=SETTLE_TOLERANCE, share=0.5, span=SETTLE_SPAN,
                    probes=SETTLE_PROBES, window=WINDOW):
    """Periods from a start error (a share of the period) until the window may open at share of the tolerance."""
    window_gain, _ = tail_gains(decay, span, probes, window)
    allowed = share * tolerance / window_gain
    settle = math.log(max(abs(error), allowed) / allowed) / -math.log(decay)
    return max(span * probes, int(math.ceil(settle)))


def _edges(time, value, vdd):
    if vdd <= 0:
        raise MeterError(f"supply {vdd} V is not positive")
    return rising_edges(time, value, vdd / 2, HYSTERESIS * vdd)


def _settled(edges, window, tolerance, floor):
    needed = SETTLE_SPAN * SETTLE_PROBES + window + 1
    if len(edges) < needed:
        raise ShortWindow(f"only {len(edges)} rising edges, at least {needed} are needed")
    periods = np.diff(edges)
    found = settled_window(periods, window=window, tolerance=tolerance, floor=floor)
    if found is None:
        raise ShortWindow(f"the period never settled: no {window}-period window in the "
                          f"{len(periods)} periods has a tail bias below {tolerance:.0e}")
    start, bound, decay = found
    chosen = periods[start:start + window]
    period = float(chosen.mean())
    return Measurement(1.0 / period, period, float(edges[start]), float(edges[start + window]),
                       edges, chosen, bound, decay)


def measure(time, value, vdd, window=WINDOW, tolerance=SETTLE_TOLERANCE, floor=DECAY_FLOOR):
    """Mean frequency of the first window whose tail bias bound lies below tolerance."""
    return _settled(_edges(time, value, vdd), window, tolerance, floor)


def measure_between(time, value, vdd, start_s, end_s, window=WINDOW, tolerance=SETTLE_TOLERANCE,
                    floor=DECAY_FLOOR):
    """The rule of measure applied to the rising edges from start_s to end_s alone."""
    time = np.asarray(time, dtype=float)
    if not start_s < end_s:
        raise MeterError(f"the segment from {start_s * 1e6:.4f} us to {end_s * 1e6:.4f} us is empty")
    if start_s < time[0] or end_s > time[-1]:
        raise MeterError(f"the segment from {start_s * 1e6:.4f} us to {end_s * 1e6:.4f} us reaches "
                         f"past the record")
    edges = _edges(time, value, vdd)
    return _settled(edges[(edges >= start_s) & (edges <= end_s)], window, tolerance, floor)


def mean_frequency_by_time(time, value, vdd, start_s, end_s):
    """Cycles from start_s to end_s over the time between, the count interpolated between rising edges."""
    if not start_s < end_s:
        raise MeterError(f"the span from {start_s * 1e6:.4f} us to {end_s * 1e6:.4f} us is empty")
    edges = _edges(time, value, vdd)
    if len(edges) < 2 or start_s < edges[0] or end_s > edges[-1]:
        raise MeterError(f"the span from {start_s * 1e6:.4f} us to {end_s * 1e6:.4f} us reaches past "
                         "the first or last rising edge of the record")
    count = np.interp([start_s, end_s], edges, np.arange(len(edges), dtype=float))
    return float((count[1] - count[0]) / (end_s - start_s))


def window_mean(time, values, measurement):
    """Time average of values over the measurement's window."""
    time = np.asarray(time, dtype=float)
    inside = (time >= measurement.window_start_s) & (time <= measurement.window_end_s)
    if inside.sum() < 2:
        raise MeterError("the window holds fewer than two time points")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(np.asarray(values, dtype=float)[inside], time[inside]) / span)


def lock_time(edges, final_period, tolerance, start_time):
    """Time from start_time until every later period lies within tolerance of final_period."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    outside = np.nonzero(np.abs(periods / final_period - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return float(edges[0] - start_time)
    last = outside[-1]
    if last + 1 >= len(periods):
        raise MeterError("the last period is still outside the lock tolerance")
    return float(edges[last + 1] - start_time)


def overshoot_pct(periods, before, after):
    """Overshoot of a period step from before to after, in % of the step."""
    step = after - before
    if step == 0:
        raise MeterError("a step of zero has no overshoot")
    beyond = (np.asarray(periods, dtype=float) - after) / step
    return float(max(beyond.max(), 0.0) * 100.0)


def measure_raw(path, signal, vdd, window=WINDOW):
    time, traces = raw.read(path, [signal])
    return measure(time, traces[signal], vdd, window)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean frequency of a settled clock in a raw file")
    parser.add_argument("raw")
    parser.add_argument("--signal", default="v(clk_out)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=int, default=WINDOW)
    args = parser.parse_args(argv)
    try:
        result = measure_raw(args.raw, args.signal, args.vdd, args.window)
    except (raw.RawError, MeterError) as error:
        print(f"meter: {error}", file=sys.stderr)
        return 1
    print(f"f_mhz = {result.frequency_hz / 1e6:.6f}")
    print(f"window_start_us = {result.window_start_s * 1e6:.4f}")
    print(f"bias_bound = {result.bias_bound:.2e}")
    print(f"decay = {result.decay:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
