# ----------------------------------------------------------------------------
# transitions.py    Range changes and EN falls of the transitions bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from clipfll import meter, raw

RAW_FILES = ("transitions_range.raw", "transitions_enable.raw")
SIGNALS = ("v(clk_out)", "v(range)", "v(en)", "v(xdut.range_held)", "v(xdut.clamp)", "v(xdut.vctrl)")
TOLERANCE = 0.005
STEP_SPAN_S = 30e-9
SETTLED_SPAN = 8
LOCKED_SPAN = 8


class TransitionError(RuntimeError):
    pass


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray


@dataclass
class RangeStep:
    label: str
    at_s: float
    transitional_s: float
    settled_s: float
    settled_drift: float
    peak_error: float
    within_s: float
    switched_s: float = 0.0
    settled_from_s: float = 0.0
    settled_to_s: float = 0.0
    vctrl_step: float = 0.0
    vctrl_to_settled: float = 0.0


@dataclass
class EnableFall:
    at_s: float
    offset_s: float
    locked_high_s: float
    locked_low_s: float
    shortest_high_s: float
    shortest_low_s: float
    stop_s: float
    clamp_after_stop_s: float


def edges(time, value, vdd):
    """Rising and falling crossings of VDD/2, each counted once through the meter's hysteresis."""
    threshold = vdd / 2
    hysteresis = meter.HYSTERESIS * vdd
    value = np.asarray(value, dtype=float)
    return Edges(meter.rising_edges(time, value, threshold, hysteresis),
                 meter.rising_edges(time, vdd - value, threshold, hysteresis))


def level_at(clock, at):
    """CLK_OUT level just after time at, from its edge lists."""
    last_rise = clock.rising[clock.rising <= at]
    last_fall = clock.falling[clock.falling <= at]
    if not len(last_rise) and not len(last_fall):
        raise TransitionError(f"CLK_OUT has no edge before {at * 1e6:.3f} us")
    if not len(last_fall):
        return True
    return bool(len(last_rise)) and last_rise[-1] > last_fall[-1]


def settled_period(periods, span=SETTLED_SPAN):
    """Mean of the last span periods and its relative drift against the span before."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) < 2 * span:
        raise TransitionError(f"{len(periods)} periods after the change, {2 * span} are needed "
                              "for a settled period")
    last = periods[-span:].mean()
    before = periods[-2 * span:-span].mean()
    return float(last), float((last - before) / last)


def peak_error(periods, reference):
    """Signed relative error of the period that lies furthest from reference."""
    errors = np.asarray(periods, dtype=float) / reference - 1
    if not len(errors):
        raise TransitionError("no periods to judge")
    return float(errors[np.argmax(np.abs(errors))])


def range_step(rising, at, switched, end, label, tolerance=TOLERANCE):
    """Response of the output period to a RANGE change at the pin at time at.

    The held range switches at time switched, inside one output period that
    runs partly on each range. That transitional period is reported apart,
    and the periods after it are judged against the mean of the last ones
    before end, where the next change comes.
    """
    rising = np.asarray(rising, dtype=float)
    if not at <= switched < end:
        raise TransitionError(f"{label}: the held range switched at {switched * 1e6:.3f} us, "
                              f"outside {at * 1e6:.3f} us to {end * 1e6:.3f} us")
    before = np.nonzero(rising <= switched)[0]
    if not len(before):
        raise TransitionError(f"{label}: no CLK_OUT rising edge before the held range switched")
    start = before[-1]
    stop = np.searchsorted(rising, end, side="right")
    window = rising[start:stop]
    if len(window) < 2:
        raise TransitionError(f"{label}: CLK_OUT has no whole period after the change")
    periods = np.diff(window)
    settled, drift = settled_period(periods[1:])
    try:
        within = meter.lock_time(window, settled, tolerance, at)
    except meter.MeterError:
        raise TransitionError(f"{label}: the period never stays within {tolerance:.1%} of "
                              "its settled value") from None
    return RangeStep(label, at, float(periods[0]), settled, drift, peak_error(periods[1:], settled),
                     within, switched, float(window[-SETTLED_SPAN - 1]), float(window[-1]))


def vctrl_moves(time, vctrl, step, span=STEP_SPAN_S):
    """VCTRL step across the range switch, and from before it to its settled mean on the new range.

    The step is read span after the switch, when the charge that the range
    switches share with CINT has settled and the integrator has moved VCTRL
    by little.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    before = float(np.interp(step.switched_s - 1e-9, time, vctrl))
    after = float(np.interp(step.switched_s + span, time, vctrl))
    inside = (time >= step.settled_from_s) & (time <= step.settled_to_s)
    if inside.sum() < 2:
        raise TransitionError(f"{step.label}: the settled window holds fewer than two time points")
    settled = float(np.trapezoid(vctrl[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return after - before, settled - before


def phase_times(clock):
    """High and low times of CLK_OUT as (start, end, high) triples, in time order."""
    marks = sorted([(t, True) for t in clock.rising] + [(t, False) for t in clock.falling])
    for (t0, high0), (t1, high1) in zip(marks, marks[1:]):
        if high0 == high1:
            raise TransitionError(f"CLK_OUT has two {'rising' if high0 else 'falling'} edges in a row "
                                  f"at {t0 * 1e6:.4f} us and {t1 * 1e6:.4f} us")
    return [(t0, t1, high) for (t0, high), (t1, _) in zip(marks, marks[1:])]


def enable_fall(clock, at, clamp_rise, end, span=LOCKED_SPAN):
    """CLK_OUT phases around an EN fall at time at, against those of the locked clock.

    The phases that end in the last locked period before the fall or later
    are judged. The low phase that holds CLK_OUT after the stop has no end,
    so the run must outlast a locked low phase by half beyond it.
    """
    phases = phase_times(clock)
    before = [(t0, t1, high) for t0, t1, high in phases if t1 <= at]
    highs = [t1 - t0 for t0, t1, high in before if high][-span:]
    lows = [t1 - t0 for t0, t1, high in before if not high][-span:]
    if len(highs) < span or len(lows) < span:
        raise TransitionError(f"fewer than {span} locked CLK_OUT cycles before EN fell at "
                              f"{at * 1e6:.3f} us")
    locked_high, locked_low = float(np.mean(highs)), float(np.mean(lows))

    if not len(clock.falling) or (len(clock.rising) and clock.rising[-1] > clock.falling[-1]):
        raise TransitionError(f"CLK_OUT did not stop low after EN fell at {at * 1e6:.3f} us")
    stopped = float(clock.falling[-1])
    if stopped < at:
        raise TransitionError(f"CLK_OUT stopped at {stopped * 1e6:.3f} us, before EN fell")
    if end - stopped < 1.5 * locked_low:
        raise TransitionError("the run ends before the low phase after the stop outlasts a locked one")

    rises = clock.rising[clock.rising <= at]
    if not len(rises):
        raise TransitionError("no CLK_OUT rising edge before EN fell")
    judged = [(t1 - t0, high) for t0, t1, high in phases if t1 >= at - locked_high - locked_low]
    shortest_high = min(length for length, high in judged if high)
    shortest_low = min(length for length, high in judged if not high)

    clamp_rise = np.asarray(clamp_rise, dtype=float)
    clamp_rise = clamp_rise[clamp_rise >= at]
    if not len(clamp_rise):
        raise TransitionError(f"the clamp did not rise after EN fell at {at * 1e6:.3f} us")
    return EnableFall(at, float(at - rises[-1]), locked_high, locked_low, float(shortest_high),
                      float(shortest_low), float(stopped - at), float(clamp_rise[0] - stopped))


def analyse(time, traces, vdd):
    """Every range change and EN fall of one run."""
    clock = edges(time, traces["v(clk_out)"], vdd)
    pin = edges(time, traces["v(range)"], vdd)
    held = edges(time, traces["v(xdut.range_held)"], vdd)
    enable = edges(time, traces["v(en)"], vdd)
    clamp = edges(time, traces["v(xdut.clamp)"], vdd)
    end = float(time[-1])

    falls = [t for t in enable.falling if t > enable.rising[0]] if len(enable.rising) else []
    changes = sorted([(t, "2m5") for t in pin.rising] + [(t, "10m") for t in pin.falling])
    held_changes = np.sort(np.concatenate([held.rising, held.falling]))
    stops = sorted([t for t, _ in changes] + list(falls)) + [end]

    steps = []
    for at, target in changes:
        switched = held_changes[held_changes >= at]
        if not len(switched):
            raise TransitionError(f"the held range never followed RANGE at {at * 1e6:.3f} us")
        side = "high" if level_at(clock, at) else "low"
        following = min(t for t in stops if t > at)
        step = range_step(clock.rising, at, float(switched[0]), following, f"to_{target}_clk_{side}")
        step.vctrl_step, step.vctrl_to_settled = vctrl_moves(time, traces["v(xdut.vctrl)"], step)
        steps.append(step)
    drops = [enable_fall(clock, at, clamp.rising, end) for at in falls]
    return steps, drops


def report(steps, drops):
    for step in steps:
        name = step.label
        print(f"{name}_at_us = {step.at_s * 1e6:.4f}")
        print(f"{name}_transitional_ns = {step.transitional_s * 1e9:.2f}")
        print(f"{name}_settled_ns = {step.settled_s * 1e9:.3f}")
        print(f"{name}_settled_drift_pct = {abs(step.settled_drift) * 100:.4f}")
        print(f"{name}_peak_err_pct = {abs(step.peak_error) * 100:.4f}")
        print(f"{name}_peak_signed_err_pct = {step.peak_error * 100:.4f}")
        print(f"{name}_within_0p5_us = {step.within_s * 1e6:.4f}")
        print(f"{name}_vctrl_step_mv = {step.vctrl_step * 1e3:.2f}")
        print(f"{name}_vctrl_to_settled_mv = {step.vctrl_to_settled * 1e3:.2f}")
    for number, drop in enumerate(drops, 1):
        name = f"en_fall_{number}"
        print(f"{name}_at_us = {drop.at_s * 1e6:.4f}")
        print(f"{name}_after_rise_ns = {drop.offset_s * 1e9:.2f}")
        print(f"{name}_locked_high_ns = {drop.locked_high_s * 1e9:.3f}")
        print(f"{name}_locked_low_ns = {drop.locked_low_s * 1e9:.3f}")
        print(f"{name}_shortest_high_ns = {drop.shortest_high_s * 1e9:.3f}")
        print(f"{name}_shortest_low_ns = {drop.shortest_low_s * 1e9:.3f}")
        print(f"{name}_high_ratio = {drop.shortest_high_s / drop.locked_high_s:.4f}")
        print(f"{name}_low_ratio = {drop.shortest_low_s / drop.locked_low_s:.4f}")
        print(f"{name}_stop_ns = {drop.stop_s * 1e9:.2f}")
        print(f"{name}_clamp_after_stop_ns = {drop.clamp_after_stop_s * 1e9:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Range changes and EN falls of the transitions bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    folder = os.environ.get("SIGNOFF_DIR", ".")

    steps, drops = [], []
    try:
        for name in RAW_FILES:
            time, traces = raw.read(os.path.join(folder, name), list(SIGNALS))
            run_steps, run_drops = analyse(time, traces, vdd)
            steps += run_steps
            drops += run_drops
    except (raw.RawError, TransitionError, meter.MeterError) as error:
        print(f"transitions: {error}", file=sys.stderr)
        return 1
    if not steps or not drops:
        print("transitions: the runs hold no RANGE change or no EN fall", file=sys.stderr)
        return 1
    report(steps, drops)
    return 0


if __name__ == "__main__":
    sys.exit(main())
