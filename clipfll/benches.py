# ----------------------------------------------------------------------------
# benches.py    Command benches that trim before they measure
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from clipfll import design, loop, meter, raw, trim

SUPPLY_POINTS = (1.62, 1.8, 1.98)


def worst_slope_pct_per_v(points):
    """Largest |df/dV| between neighbouring (vdd, f) points, in % of f at the middle point per V."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("a slope needs two supply points")
    reference = points[len(points) // 2][1]
    slopes = [abs((f2 - f1) / (v2 - v1)) / reference * 100
              for (v1, f1), (v2, f2) in zip(points, points[1:])]
    return max(slopes)


class NotReady(RuntimeError):
    pass


def require_settling(bench, passives):
    """Stop before any loop run where the chained runs are known to end before the meter's window.

    After the large code step at the passive corners, after the code step on the
    2.5 MHz range and after the supply step, the loop needs 27 to 33 periods to
    settle, and the chained runs hold too few periods for the 32-period window
    after that. The runs are stopped here until their length is set from the step.
    """
    if bench == "accuracy_2m5" or bench == "supply" or passives != "typ":
        raise NotReady(f"{bench} at passives {passives}: not run yet, because the chained loop runs "
                       "are too short to settle after the step (signoff/pending)")


def accuracy(args, header, netlist, workdir):
    require_settling("accuracy_2m5" if args.range_name == "2M5" else "accuracy_10m",
                     os.environ.get("SIGNOFF_RES", "typ"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    target = design.TARGET_HZ[args.range_name]
    best, steps, trimmed = trim.trim_on_transistors(args.range_name, workdir / "trim", header,
                                                    netlist, restore_tc=True)
    if vdd == trim.TRIM_VDD and temp == trim.TRIM_TEMP:
        result = trimmed
    else:
        run = loop.rerun(trimmed, vdd=vdd, temp=temp, periods=design.LOOP_PERIODS, name="corner")
        result = loop.simulate(run, workdir, header, netlist, restore_tc=True)
    signed = (result.frequency_hz / target - 1) * 100
    print(f"trim_f_mhz = {best.frequency_hz / 1e6:.6f}")
    print(f"trim_code = {best.code}")
    print(f"f_mhz = {result.frequency_hz / 1e6:.6f}")
    print(f"signed_err_pct = {signed:.4f}")
    print(f"err_pct = {abs(signed):.4f}")


def supply(args, header, netlist, workdir):
    require_settling("supply", os.environ.get("SIGNOFF_RES", "typ"))
    best, steps, trimmed = trim.trim_on_transistors("10M", workdir / "trim", header, netlist)
    points = []
    for vdd in SUPPLY_POINTS:
        name = f"vdd_{vdd:.2f}".replace(".", "p")
        if vdd == trim.TRIM_VDD:
            result = trimmed
        else:
            run = loop.rerun(trimmed, vdd=vdd, periods=design.CHAINED_PERIODS, name=name)
            result = loop.simulate(run, workdir, header, netlist)
        points.append((vdd, result.frequency_hz))
        print(f"f_{name}_mhz = {result.frequency_hz / 1e6:.6f}")
    print(f"trim_code = {best.code}")
    print(f"sens_pct_per_v = {worst_slope_pct_per_v(points):.4f}")


def _clock(name, signals=("v(clk_out)",)):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return raw.read(os.path.join(folder, name), list(signals))


def _vdd(args):
    return float(os.environ.get("SIGNOFF_VDD", args.vdd))


def typ_post(args):
    """Locked frequency and supply current on both ranges."""
    vdd = _vdd(args)
    for label in ("10m", "2m5"):
        time, traces = _clock(f"typ_{label}.raw", ("v(clk_out)", "i(vsupply)"))
        measured = meter.measure(time, traces["v(clk_out)"], vdd)
        current = -meter.window_mean(time, traces["i(vsupply)"], measured)
        print(f"f_{label}_mhz = {measured.frequency_hz / 1e6:.6f}")
        print(f"idd_{label}_ua = {current * 1e6:.3f}")


def ripple_post(args):
    """Worse mean shift of two ripple phases against the clean run, over whole ripple periods."""
    vdd = _vdd(args)
    time, traces = _clock("ripple_clean.raw")
    clean = meter.measure(time, traces["v(clk_out)"], vdd, args.window)
    shifts = []
    for label in ("phase0", "phase180"):
        time, traces = _clock(f"ripple_{label}.raw")
        rippled = meter.measure_from(time, traces["v(clk_out)"], vdd, clean.window_start_s, args.window)
        shift = (rippled.frequency_hz / clean.frequency_hz - 1) * 100
        shifts.append(shift)
        print(f"signed_shift_{label}_pct = {shift:.4f}")
    print(f"f_clean_mhz = {clean.frequency_hz / 1e6:.6f}")
    print(f"shift_pct = {max(abs(shift) for shift in shifts):.4f}")


def lock_post(args):
    """Final frequency and the time from EN until every period stays within tolerance of it."""
    vdd = _vdd(args)
    time, traces = _clock("lock.raw")
    final = meter.measure(time, traces["v(clk_out)"], vdd)
    settled = meter.lock_time(final.edges_s, final.period_s, args.tolerance, args.enable_at)
    print(f"f_10m_mhz = {final.frequency_hz / 1e6:.6f}")
    print(f"time_us = {settled * 1e6:.4f}")


def step_response(edges, step_at, span=meter.SETTLE_SPAN, tail=16):
    """Periods before and after a step at step_at, and the overshoot of the response in %."""
    periods = np.diff(edges)
    starts = edges[:-1]
    before = periods[starts < step_at]
    after = periods[starts >= step_at]
    if len(before) < 2 * span or len(after) < tail + span:
        raise meter.MeterError("too few periods on one side of the step")
    if meter.settled_index(before[-2 * span:], span) is None:
        raise meter.MeterError("the loop had not settled before the step")
    level_before = float(before[-span:].mean())
    level_after = float(after[-tail:].mean())
    return level_before, level_after, meter.overshoot_pct(after, level_before, level_after)


def stability_post(args):
    vdd = _vdd(args)
    for label, step_at in (("10m", args.step_10m), ("2m5", args.step_2m5)):
        time, traces = _clock(f"stability_{label}.raw")
        edges = meter.rising_edges(time, traces["v(clk_out)"], vdd / 2, meter.HYSTERESIS * vdd)
        before, after, overshoot = step_response(edges, step_at)
        print(f"step_{label}_pct = {(before / after - 1) * 100:.4f}")
        print(f"overshoot_{label}_pct = {overshoot:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="clip-fll command benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    accuracy_parser = commands.add_parser("accuracy")
    accuracy_parser.add_argument("--range", dest="range_name", required=True,
                                 choices=sorted(design.TARGET_HZ))
    commands.add_parser("supply")
    posts = {"typ-post": typ_post, "ripple-post": ripple_post, "lock-post": lock_post,
             "stability-post": stability_post}
    for name in posts:
        post = commands.add_parser(name)
        post.add_argument("--vdd", type=float, default=1.8)
    commands.choices["ripple-post"].add_argument("--window", type=int, default=40)
    commands.choices["lock-post"].add_argument("--tolerance", type=float, default=0.005)
    commands.choices["lock-post"].add_argument("--enable-at", type=float, required=True)
    commands.choices["stability-post"].add_argument("--step-10m", type=float, required=True)
    commands.choices["stability-post"].add_argument("--step-2m5", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.bench in posts:
            posts[args.bench](args)
            return 0
        header, netlist, workdir = trim.signoff_paths()
        {"accuracy": accuracy, "supply": supply}[args.bench](args, header, netlist, workdir)
    except (loop.LoopError, trim.TrimError, meter.MeterError, raw.RawError, NotReady) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
