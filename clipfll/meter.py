# ----------------------------------------------------------------------------
# meter.py    Frequency meter for CLK_OUT waveforms
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from clipfll import raw

SETTLE_SPAN = 8
SETTLE_TOLERANCE = 1e-4
NOISE_FACTOR = 3.0
WINDOW = 32
HYSTERESIS = 0.1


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


def noise_floor(periods, span=SETTLE_SPAN, factor=NOISE_FACTOR):
    """Relative difference of two span-period means that period jitter alone reaches.

    The jitter is read from second differences over the second half of the
    record, which a slow settling tail or a slow swing hardly enters.
    """
    tail = np.asarray(periods, dtype=float)[len(periods) // 2:]
    if len(tail) < 4:
        return 0.0
    jitter = np.std(np.diff(tail, 2)) / np.sqrt(6) / tail.mean()
    return float(factor * jitter * np.sqrt(2 / span))


def settled_index(periods, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """First index at which the mean of the last span periods differs from the mean of the span before by less than tolerance.

    The loop samples once per output period, so single periods carry the
    loop's own cycle-to-cycle ripple; their span-period mean is what settles.
    The tolerance is raised to the noise floor of the record, because the
    numerical jitter of the discharge width (up to 2e-4 of a period at tt)
    keeps two span means further apart than 1e-4 in a settled loop.
    """
    periods = np.asarray(periods, dtype=float)
    tolerance = max(tolerance, noise_floor(periods, span))
    for end in range(2 * span, len(periods) + 1):
        earlier = periods[end - 2 * span:end - span].mean()
        recent = periods[end - span:end].mean()
        if abs(recent - earlier) / recent < tolerance:
            return end
    return None


def measure(time, value, vdd, window=WINDOW, span=SETTLE_SPAN, tolerance=SETTLE_TOLERANCE):
    """Mean frequency of the window periods that follow the first settled stretch."""
    if vdd <= 0:
        raise MeterError(f"supply {vdd} V is not positive")
    edges = rising_edges(time, value, vdd / 2, HYSTERESIS * vdd)
    if len(edges) < 2 * span + window + 1:
        raise MeterError(f"only {len(edges)} rising edges, at least {2 * span + window + 1} are needed")
    periods = np.diff(edges)
    start = settled_index(periods, span, tolerance)
    if start is None:
        raise ShortWindow(f"the period never settled to {tolerance:.0e} over {span} periods")
    if start + window > len(periods):
        raise ShortWindow(f"settled after {start} periods, which leaves {len(periods) - start} "
                         f"of the {window} window periods")
    chosen = periods[start:start + window]
    period = float(chosen.mean())
    return Measurement(1.0 / period, period, float(edges[start]), float(edges[start + window]),
                       edges, chosen)


def measure_from(time, value, vdd, start_s, window):
    """Mean frequency of window periods from the first rising edge at or after start_s.

    For runs whose period never settles by itself (a rippled supply), the
    window opens where a clean run of the same start had settled.
    """
    edges = rising_edges(time, value, vdd / 2, HYSTERESIS * vdd)
    first = int(np.searchsorted(edges, start_s))
    if first + window >= len(edges):
        raise MeterError(f"{len(edges) - first - 1} periods after {start_s * 1e6:.3f} us, "
                         f"{window} are needed")
    chosen = np.diff(edges[first:first + window + 1])
    period = float(chosen.mean())
    return Measurement(1.0 / period, period, float(edges[first]), float(edges[first + window]),
                       edges, chosen)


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
