# ----------------------------------------------------------------------------
# trim.py    Production C0 trim search
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from clipfll import design, frontend, loop, vco

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
MAX_RUNS = 3
# Half the largest fine step of the drawn bank
GOOD_ENOUGH = 6e-4

# Front-end balances in the search of the first code
BALANCE_RUNS = 4

# Start error of a run, in ln f: the first from the front end's balance at
# its code, which the locked loop meets within about 0.1%, later ones a share
# of the predicted code step on top of the usual start error
PREDICTION_SHARE = 0.1


class TrimError(RuntimeError):
    pass


@dataclass
class Step:
    coarse: int
    fine: int
    frequency_hz: float

    @property
    def code(self):
        return self.coarse * (design.CODE_MAX + 1) + self.fine


def capacitance(coarse, fine):
    return design.C_FIXED_F + coarse * design.C_COARSE_F + fine * design.C_FINE_F


def code_for(target_f, coarse=None):
    """Coarse and fine codes whose nominal capacitance is nearest target_f.

    A given coarse code is kept while the fine bank reaches the target, because
    the drawn coarse steps differ from their nominal size where small bits turn
    off and a large one on. Otherwise the fine code is kept mid-range.
    """
    if coarse is not None:
        fine = round((target_f - design.C_FIXED_F - coarse * design.C_COARSE_F) / design.C_FINE_F)
        if 0 <= fine <= design.CODE_MAX:
            return coarse, fine
    middle = (design.CODE_MAX + 1) // 2
    coarse = round((target_f - design.C_FIXED_F - middle * design.C_FINE_F) / design.C_COARSE_F)
    coarse = min(max(coarse, 0), design.CODE_MAX)
    fine = round((target_f - design.C_FIXED_F - coarse * design.C_COARSE_F) / design.C_FINE_F)
    return coarse, min(max(fine, 0), design.CODE_MAX)


def line_slope(before, last):
    """Slope of 1/f against the table's capacitance between two steps, or None where C does not change."""
    c_before, c_last = capacitance(before.coarse, before.fine), capacitance(last.coarse, last.fine)
    change = 1 / last.frequency_hz - 1 / before.frequency_hz
    if c_last == c_before or change == 0:
        return None
    return change / (c_last - c_before)


def predict(steps, target_hz, slope=None):
    """Capacitance for target_hz, from a line in 1/f through the last two steps.

    With one step, the line has the given slope, or else f goes as 1/C.
    """
    last = steps[-1]
    c_last = capacitance(last.coarse, last.fine)
    if len(steps) == 1:
        if slope:
            return c_last + (1 / target_hz - 1 / last.frequency_hz) / slope
        return c_last * last.frequency_hz / target_hz
    slope = line_slope(steps[-2], last)
    if slope is None:
        return c_last * last.frequency_hz / target_hz
    return c_last + (1 / target_hz - 1 / last.frequency_hz) / slope


def search(measure, target_hz, first=(design.NOMINAL_COARSE, design.NOMINAL_FINE), runs=MAX_RUNS,
           slope=None):
    """Search the C0 code in at most runs calls of measure(coarse, fine) -> Hz.

    slope, where given, sets the line of the first prediction (see predict).
    """
    if runs < 1:
        raise TrimError("the search needs at least one run")
    steps = []
    code = first
    for _ in range(runs):
        frequency = measure(*code)
        if not frequency > 0:
            raise TrimError(f"code {code} gave no frequency")
        steps.append(Step(code[0], code[1], frequency))
        if abs(frequency / target_hz - 1) < GOOD_ENOUGH:
            break
        code = code_for(predict(steps, target_hz, slope), coarse=steps[-1].coarse)
        if any((step.coarse, step.fine) == code for step in steps):
            break
    best = min(steps, key=lambda step: abs(step.frequency_hz / target_hz - 1))
    return best, steps


def error_pct(frequency_hz, target_hz):
    return abs(frequency_hz / target_hz - 1) * 100


def first_code(range_name, workdir, header, netlist, restore_tc=False):
    """Code whose front end's own balance at 27 C and 1.8 V lies nearest the target, its balance in Hz, and a slope.

    The capacitance table comes from the typical corner and misses the
    drawn steps elsewhere (3.8% off at slow from the nominal code), so the
    code is searched on the front end alone, which costs a few seconds a
    balance against minutes for a loop run. The slope of 1/f against the
    table's capacitance between the last two balances (None with one) also
    holds for the loop, which runs a nearly constant share off the balance.
    """
    def measure(coarse, fine):
        balance = frontend.balance(header, netlist, Path(workdir) / "frontend", range_name=range_name,
                                   coarse=coarse, fine=fine, vdd=TRIM_VDD, temp=TRIM_TEMP,
                                   restore_tc=restore_tc,
                                   name=f"balance_{range_name.lower()}_{coarse}_{fine}")
        return balance.frequency_hz

    best, steps = search(measure, design.TARGET_HZ[range_name], runs=BALANCE_RUNS)
    slope = line_slope(steps[-2], steps[-1]) if len(steps) > 1 else None
    return (best.coarse, best.fine), best.frequency_hz, slope


def trim_on_transistors(range_name, workdir, header, netlist, restore_tc=False, starter=None,
                        runs=MAX_RUNS, bench="trim"):
    """The trim at 27 C and 1.8 V; returns the best step, all steps, its loop result and the starter.

    The search stops at the code within GOOD_ENOUGH of the target, or where
    the next predicted code was run already. Its runs take the meter bound and
    solver of bench, whose chain they start.
    """
    settings = design.chain(bench)
    target = design.TARGET_HZ[range_name]
    starter = starter or loop.Starter(header, netlist, Path(workdir), range_name, restore_tc)
    first, balance_hz, slope = first_code(range_name, workdir, header, netlist, restore_tc)
    results = {}
    last = {"frequency": balance_hz, "code": first}

    def measure(coarse, fine):
        expected = last["frequency"] * capacitance(*last["code"]) / capacitance(coarse, fine)
        step = PREDICTION_SHARE * abs(math.log(expected / last["frequency"])) + design.START_ERROR
        run = loop.Run(vctrl=starter.start(TRIM_VDD, TRIM_TEMP, expected),
                       periods=loop.run_periods(step, bound=settings["bound"]), range_name=range_name,
                       coarse=coarse, fine=fine, vdd=TRIM_VDD, temp=TRIM_TEMP, expected_hz=expected,
                       vin=starter.vin(TRIM_VDD, TRIM_TEMP), name=f"trim{len(results) + 1}", **settings)
        result = loop.simulate(run, workdir, header, netlist, restore_tc)
        starter.learn(result)
        results[(coarse, fine)] = result
        last.update(frequency=result.frequency_hz, code=(coarse, fine))
        return result.frequency_hz

    best, steps = search(measure, target, first=first, runs=runs, slope=slope)
    return best, steps, results[(best.coarse, best.fine)], starter


def local_step(coarse, fine):
    """Share of f that one fine LSB moves at this code, from the capacitance table."""
    return design.C_FINE_F / capacitance(coarse, fine)


def report(steps, target_hz, out):
    out.write("run  coarse  fine  code   f_MHz       error_%\n")
    for number, step in enumerate(steps, 1):
        out.write(f"{number:<4} {step.coarse:<7} {step.fine:<5} {step.code:<6} "
                  f"{step.frequency_hz / 1e6:<11.6f} {error_pct(step.frequency_hz, target_hz):.4f}\n")


def signoff_paths():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SystemExit(f"trim: {missing.args[0]} is not set; run through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="C0 trim search on transistors at 27 C and 1.8 V")
    parser.add_argument("--range", dest="range_name", required=True, choices=sorted(design.TARGET_HZ),
                        help="10M or 2M5")
    args = parser.parse_args(argv)
    header, netlist, workdir = signoff_paths()
    target = design.TARGET_HZ[args.range_name]
    try:
        best, steps, result, _ = trim_on_transistors(args.range_name, workdir, header, netlist)
    except (loop.LoopError, TrimError, vco.VcoError, frontend.BalanceError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    with open(workdir / "trim.txt", "w") as table:
        report(steps, target, table)
    report(steps, target, sys.stderr)
    for number, step in enumerate(steps, 1):
        print(f"run{number}_code = {step.code}")
        print(f"run{number}_f_mhz = {step.frequency_hz / 1e6:.6f}")
    print(f"coarse = {best.coarse}")
    print(f"fine = {best.fine}")
    print(f"f_mhz = {best.frequency_hz / 1e6:.6f}")
    print(f"err_pct = {error_pct(best.frequency_hz, target):.4f}")
    print(f"fine_lsb_pct = {local_step(best.coarse, best.fine) * 100:.4f}")
    print(f"idd_ua = {result.supply_current_a * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
