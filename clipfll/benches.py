# ----------------------------------------------------------------------------
# benches.py    Command benches of the whole loop
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from clipfll import design, frontend, loop, meter, raw, trim, vco

ACCURACY_TEMPS = (-40.0, 27.0, 125.0)

# Supply testbench, one run stepped from the lowest supply up
# A 0.18 V step kicks the period by about 1.4% for two periods and leaves an
# overshoot of 0.3% that decays by about 0.9 a period at slow, so each later
# segment is planned as a start 3% off.
SUPPLY_POINTS = (1.62, 1.8, 1.98)
SUPPLY_STEP_ERROR = 0.03

# Ripple alignments, in output periods between the ripple's rising edge and
# the run's start
RIPPLE_ALIGNMENTS = (0.0, 0.25, 0.5, 0.75)
RIPPLE_PERIODS = 2

# Runs beyond CI's time
# With the 2.5 MHz accuracy runs and the five mismatch samples, the whole
# .ci/run of commit 9c86cab ran past CI's 120 minutes, because the 2.5 MHz
# chain at fast took 101 minutes and the samples start last. They run only
# where FULL_SWITCH is set (make corners sets it).
FULL_SWITCH = "CLIPFLL_FULL"

# Stability run
STEP_TAIL_PERIODS = 30
STEP_SPAN = 8
STEP_DRIFT_SHARE = 0.05


class NotRun(RuntimeError):
    pass


def worst_slope_pct_per_v(points):
    """Largest |df/dV| between neighbouring (vdd, f) points, in % of f at the middle point per V."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("a slope needs two supply points")
    reference = points[len(points) // 2][1]
    slopes = [abs((f2 - f1) / (v2 - v1)) / reference * 100
              for (v1, f1), (v2, f2) in zip(points, points[1:])]
    return max(slopes)


def worst_error_pct(errors):
    """Largest magnitude among signed errors in %."""
    if not errors:
        raise ValueError("no errors to judge")
    return max(abs(error) for error in errors)


def label(value, unit):
    return f"{value:g}{unit}".replace("-", "m").replace(".", "p")


def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; run through signoff") from None


# ----------------------------------------------------------------------------
# Accuracy and supply
# ----------------------------------------------------------------------------

def chained(trimmed, best, starter, vdd, temp, name):
    """A run at new conditions from the trimmed code, started where the loop is predicted to lock.

    It keeps the meter bound and solver of the trim's runs.
    """
    expected = trimmed.frequency_hz
    bound = trimmed.run.bound
    return loop.Run(vctrl=starter.start(vdd, temp, expected),
                    periods=loop.run_periods(design.START_ERROR, bound=bound),
                    range_name=trimmed.run.range_name, coarse=best.coarse, fine=best.fine, vdd=vdd,
                    temp=temp, expected_hz=expected, vin=starter.vin(vdd, temp), name=name,
                    bound=bound, solver=trimmed.run.solver)


def accuracy(args, header, netlist, workdir):
    vdd, _ = corner()
    if not os.environ.get(FULL_SWITCH):
        if os.environ.get("SIGNOFF_SEED"):
            raise NotRun(f"mismatch sample {os.environ['SIGNOFF_SEED']} not run: the samples run only with "
                         f"{FULL_SWITCH}=1 (make corners), because CI's time does not hold them")
        if args.range_name == "2M5":
            raise NotRun(f"2.5 MHz accuracy not run: it runs only with {FULL_SWITCH}=1 (make corners), "
                         "because CI's time does not hold it")
    target = design.TARGET_HZ[args.range_name]
    best, steps, trimmed, starter = trim.trim_on_transistors(args.range_name, workdir / "trim", header,
                                                             netlist, restore_tc=True, bench="accuracy")

    def measure(temp):
        if vdd == trim.TRIM_VDD and temp == trim.TRIM_TEMP:
            return trimmed
        run = chained(trimmed, best, starter, vdd, temp, f"temp_{label(temp, 'c')}")
        return loop.simulate(run, workdir, header, netlist, restore_tc=True)

    results = loop.side_by_side([lambda temp=temp: measure(temp) for temp in ACCURACY_TEMPS])
    errors = []
    for temp, result in zip(ACCURACY_TEMPS, results):
        signed = (result.frequency_hz / target - 1) * 100
        errors.append(signed)
        print(f"f_{label(temp, 'c')}_mhz = {result.frequency_hz / 1e6:.6f}")
        print(f"signed_err_{label(temp, 'c')}_pct = {signed:.4f}")
    print(f"trim_f_mhz = {best.frequency_hz / 1e6:.6f}")
    print(f"trim_code = {best.code}")
    print(f"trim_runs = {len(steps)}")
    print(f"trim_residue_pct = {(best.frequency_hz / target - 1) * 100:.4f}")
    print(f"fine_lsb_pct = {trim.local_step(best.coarse, best.fine) * 100:.4f}")
    flat_tc_estimate(args.range_name, vdd, dict(zip(ACCURACY_TEMPS, errors)), header, netlist,
                     workdir / "flat_tc")
    print(f"err_pct = {worst_error_pct(errors):.4f}")


def flat_tc_estimate(range_name, vdd, errors, header, netlist, workdir):
    """What the same part would read with the kit's flat res_xhigh_po, an estimate.

    No loop runs with the flat device. The front end's balance period at the
    nominal code is found at each temperature with the TC restored and with
    the kit's device, and the loop's measured error is carried over by the
    ratio of their changes from 27 C: f moves as 1/period, and the trim at
    27 C is the same for both devices.
    """
    shifts = {}
    for name, restore_tc in (("restored", True), ("flat", False)):
        balances = frontend.drift(header, netlist, Path(workdir) / name, vdd, restore_tc=restore_tc,
                                  range_name=range_name)
        periods = {temp: result.period_s for temp, result in balances.items()}
        shifts[name], _ = frontend.shifts_pct(periods)
    flat = []
    for temp, error in errors.items():
        restored_shift = shifts["restored"].get(temp, 0.0)
        flat_shift = shifts["flat"].get(temp, 0.0)
        estimate = ((1 + error / 100) * (1 + restored_shift / 100) / (1 + flat_shift / 100) - 1) * 100
        flat.append(estimate)
        if temp in shifts["flat"]:
            print(f"frontend_shift_{label(temp, 'c')}_pct = {restored_shift:.4f}")
            print(f"frontend_shift_flat_{label(temp, 'c')}_pct = {flat_shift:.4f}")
        print(f"flat_tc_estimated_signed_err_{label(temp, 'c')}_pct = {estimate:.4f}")
    print(f"flat_tc_estimated_err_pct = {worst_error_pct(flat):.4f}")


def supply(args, header, netlist, workdir):
    """Locked frequency at each supply point of one run at the trim's first code, and the worst slope."""
    _, temp = corner()
    settings = design.chain("supply")
    bound = settings["bound"]
    (coarse, fine), expected, _ = trim.first_code("10M", workdir / "trim", header, netlist)
    starter = loop.Starter(header, netlist, Path(workdir), "10M")
    lengths = [loop.run_periods(design.START_ERROR, bound=bound)] + \
              [loop.run_periods(SUPPLY_STEP_ERROR, bound=bound)] * (len(SUPPLY_POINTS) - 1)
    ends = np.cumsum(lengths) / expected
    first, *later = SUPPLY_POINTS
    run = loop.Run(vctrl=starter.start(first, temp, expected), periods=sum(lengths), coarse=coarse,
                   fine=fine, vdd=first, temp=temp, expected_hz=expected, vin=starter.vin(first, temp),
                   supply_steps=tuple(zip(ends[:-1], later)), name="supply_steps", **settings)
    time, signals, _ = loop.trace(run, workdir, header, netlist)
    points = []
    # The deck's stop time is rounded, so the last segment ends with the record
    ends[-1] = min(ends[-1], float(time[-1]))
    for vdd, start, end in zip(SUPPLY_POINTS, [0.0, *ends[:-1]], ends):
        if start:
            start += design.SUPPLY_RAMP_S
        measured = meter.measure_between(time, signals["v(clk_out)"], vdd, start, end, tolerance=bound)
        points.append((vdd, measured.frequency_hz))
        print(f"f_{label(vdd, 'v')}_mhz = {measured.frequency_hz / 1e6:.6f}")
        print(f"window_{label(vdd, 'v')}_us = {measured.window_start_s * 1e6:.4f}")
    print(f"code = {coarse * (design.CODE_MAX + 1) + fine}")
    print(f"balance_f_mhz = {expected / 1e6:.6f}")
    print(f"sens_pct_per_v = {worst_slope_pct_per_v(points):.4f}")


# ----------------------------------------------------------------------------
# Ripple and stability at the trim's first code
# ----------------------------------------------------------------------------

def first_code_run(range_name, header, netlist, workdir, periods_for, even=False, **settings):
    """A run at the trim's first code and the corner's supply and temperature, started near lock.

    With even, the coarse code is rounded down to an even one, where the LSB
    step register starts.
    """
    vdd, temp = corner()
    (coarse, fine), _, _ = trim.first_code(range_name, Path(workdir) / "trim", header, netlist)
    coarse -= coarse % 2 if even else 0
    expected = frontend.balance(header, netlist, Path(workdir) / "frontend", range_name=range_name,
                                coarse=coarse, fine=fine, vdd=vdd, temp=temp, restore_tc=False,
                                name=f"corner_{range_name.lower()}_{coarse}_{fine}").frequency_hz
    starter = loop.Starter(header, netlist, Path(workdir), range_name)
    return loop.Run(vctrl=starter.start(vdd, temp, expected), periods=periods_for(expected),
                    range_name=range_name, coarse=coarse, fine=fine, vdd=vdd, temp=temp,
                    expected_hz=expected, vin=starter.vin(vdd, temp), **settings)


def ripple(args, header, netlist, workdir):
    """Worst mean shift over the ripple's alignments to the loop cycle, each over whole ripple periods."""
    span = RIPPLE_PERIODS / design.RIPPLE_HZ
    settings = design.chain("ripple")
    bound = settings["bound"]
    # The clean run's window is a whole 32-period one, which holds the read span and
    # averages the loop's wander of a few 1e-4 enough for the bound
    def read_periods(expected):
        return round(1.1 * span * expected)

    clean = first_code_run("10M", header, netlist, workdir,
                           lambda expected: loop.run_periods(design.START_ERROR,
                                                             max(meter.WINDOW, read_periods(expected)), bound),
                           name="clean", **settings)
    alignments = {f"align{round(share * 100)}": share * design.RIPPLE_HZ / clean.expected_hz
                  for share in RIPPLE_ALIGNMENTS}
    # A rippled run ends with the read span from the clean run's latest window start
    rippled_periods = clean.periods - meter.WINDOW + read_periods(clean.expected_hz) + 2
    runs = [clean] + [replace(clean, name=name, ripple_pp=design.RIPPLE_PP_V, ripple_phase=phase,
                              periods=rippled_periods)
                      for name, phase in alignments.items()]
    traces = loop.side_by_side([lambda run=run: loop.trace(run, workdir, header, netlist)
                                for run in runs])
    time, signals, _ = traces[0]
    settled = meter.measure(time, signals["v(clk_out)"], clean.vdd, tolerance=bound)
    start, end = settled.window_start_s, settled.window_start_s + span
    reference = meter.mean_frequency_by_time(time, signals["v(clk_out)"], clean.vdd, start, end)
    shifts = []
    for name, (time, signals, _) in zip(alignments, traces[1:]):
        rippled = meter.mean_frequency_by_time(time, signals["v(clk_out)"], clean.vdd, start, end)
        shift = (rippled / reference - 1) * 100
        shifts.append(shift)
        print(f"signed_shift_{name}_pct = {shift:.4f}")
    print(f"f_clean_mhz = {reference / 1e6:.6f}")
    print(f"code = {clean.coarse * (design.CODE_MAX + 1) + clean.fine}")
    print(f"shift_pct = {worst_error_pct(shifts):.4f}")


def step_response(edges, step_at, span=STEP_SPAN, tail=16, drift_share=STEP_DRIFT_SHARE):
    """Levels before and after a step at step_at, the overshoot in % of the step, and the periods after.

    The loop counts as settled before the step when its last two span-period
    means differ by less than drift_share of the step. A fixed tolerance would
    judge the loop's own numerical ripple instead.
    """
    periods = np.diff(edges)
    starts = edges[:-1]
    before = periods[starts < step_at]
    after = periods[starts >= step_at]
    if len(before) < 2 * span or len(after) < tail + span:
        raise meter.MeterError("too few periods on one side of the step")
    level_before = float(before[-span:].mean())
    level_after = float(after[-tail:].mean())
    drift = abs(level_before - float(before[-2 * span:-span].mean()))
    if drift > drift_share * abs(level_after - level_before):
        raise meter.MeterError(f"the loop had not settled before the step (drift {drift / level_before:.2e} "
                               f"against a step of {abs(level_after / level_before - 1):.2e})")
    return level_before, level_after, meter.overshoot_pct(after, level_before, level_after), after


def fitted_loop_gain(after, level_after, periods=12, shares=101):
    """L and the early share a of e(n+1) = e(n) - L (a e(n) + (1 - a) e(n-1)), fitted to a step response.

    a is held in [0, 1] and found on a grid, with L by least squares at each a,
    because a free fit of both coefficients is ill-conditioned on a smooth
    decay. The first period after the step is left out, because the new code
    acts only from its discharge on.
    """
    error = np.asarray(after[1:1 + periods], dtype=float) - level_after
    if len(error) < 4:
        raise meter.MeterError("too few periods after the step to fit the loop gain")
    change = error[2:] - error[1:-1]
    best = None
    for early in np.linspace(0.0, 1.0, shares):
        drive = -(early * error[1:-1] + (1 - early) * error[:-2])
        gain = float(drive @ change / (drive @ drive))
        residual = float(np.sum((change - gain * drive) ** 2))
        if best is None or residual < best[0]:
            best = (residual, gain, float(early))
    _, gain, early = best
    if gain <= 0:
        raise meter.MeterError(f"the step response gives no positive loop gain ({gain:.3f})")
    return gain, early


def stability(args, header, netlist, workdir):
    """Overshoot after a coarse LSB step (about 1%, twenty times the ripple) on both ranges."""
    runs = []
    settings = design.chain("stability")
    for range_name in ("10M", "2M5"):
        settle = loop.settle_periods(design.START_ERROR, settings["bound"]) + 2 * STEP_SPAN
        runs.append(first_code_run(range_name, header, netlist, workdir,
                                   lambda expected, settle=settle: settle + STEP_TAIL_PERIODS,
                                   even=True, name=f"stability_{range_name.lower()}", **settings))
        runs[-1].lsb_toggle_at = settle / runs[-1].expected_hz
    traces = loop.side_by_side([lambda run=run: loop.trace(run, workdir, header, netlist)
                                for run in runs])
    for run, (time, signals, _) in zip(runs, traces):
        edges = meter.rising_edges(time, signals["v(clk_out)"], run.vdd / 2, meter.HYSTERESIS * run.vdd)
        before, after, overshoot, periods = step_response(edges, run.lsb_toggle_at)
        gain, early = fitted_loop_gain(periods, after)
        tag = run.range_name.lower()
        print(f"step_{tag}_pct = {(after / before - 1) * 100:.4f}")
        print(f"loop_gain_{tag} = {gain:.3f}")
        print(f"early_share_{tag} = {early:.3f}")
        print(f"overshoot_{tag}_pct = {overshoot:.3f}")


# ----------------------------------------------------------------------------
# Post-processing of the deck benches
# ----------------------------------------------------------------------------

def _clock(name, signals=("v(clk_out)",)):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return raw.read(os.path.join(folder, name), list(signals))


def _vdd(args):
    return float(os.environ.get("SIGNOFF_VDD", args.vdd))


def typ_post(args):
    """Locked frequency and supply current on both ranges."""
    vdd = _vdd(args)
    for tag in ("10m", "2m5"):
        time, traces = _clock(f"typ_{tag}.raw", ("v(clk_out)", "i(vsupply)"))
        measured = meter.measure(time, traces["v(clk_out)"], vdd, tolerance=design.BIAS_BOUND["typ"])
        current = -meter.window_mean(time, traces["i(vsupply)"], measured)
        print(f"f_{tag}_mhz = {measured.frequency_hz / 1e6:.6f}")
        print(f"idd_{tag}_ua = {current * 1e6:.3f}")


def lock_post(args):
    """Final frequency and the time from EN until every period stays within tolerance of it."""
    vdd = _vdd(args)
    time, traces = _clock("lock.raw")
    final = meter.measure(time, traces["v(clk_out)"], vdd, tolerance=design.BIAS_BOUND["lock"])
    settled = meter.lock_time(final.edges_s, final.period_s, args.tolerance, args.enable_at)
    print(f"f_10m_mhz = {final.frequency_hz / 1e6:.6f}")
    print(f"time_us = {settled * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="clip-fll command benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    accuracy_parser = commands.add_parser("accuracy")
    accuracy_parser.add_argument("--range", dest="range_name", required=True,
                                 choices=sorted(design.TARGET_HZ))
    for name in ("supply", "ripple", "stability"):
        commands.add_parser(name)
    posts = {"typ-post": typ_post, "lock-post": lock_post}
    for name in posts:
        post = commands.add_parser(name)
        post.add_argument("--vdd", type=float, default=1.8)
    commands.choices["lock-post"].add_argument("--tolerance", type=float, default=0.005)
    commands.choices["lock-post"].add_argument("--enable-at", type=float, required=True)
    args = parser.parse_args(argv)

    benches = {"accuracy": accuracy, "supply": supply, "ripple": ripple, "stability": stability}
    try:
        if args.bench in posts:
            posts[args.bench](args)
            return 0
        header, netlist, workdir = trim.signoff_paths()
        benches[args.bench](args, header, netlist, workdir)
    except (loop.LoopError, trim.TrimError, meter.MeterError, raw.RawError, vco.VcoError,
            frontend.BalanceError, NotRun) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
