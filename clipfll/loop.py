# ----------------------------------------------------------------------------
# loop.py    Whole-loop ngspice runs of clip_fll
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from clipfll import design, meter, raw

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits/clip_fll.spice"
HARNESS = ROOT / "benches/harness.spice"
PHASE_GEN = ROOT / "build/phase_gen/fll_phase_gen.spice"
XHIGH_TC = ROOT / "build/models/xhigh_po_tc.spice"
XHIGH_KIT = "sky130_fd_pr__res_xhigh_po"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class LoopError(RuntimeError):
    pass


@dataclass
class Run:
    range_name: str = "10M"
    coarse: int = design.NOMINAL_COARSE
    fine: int = design.NOMINAL_FINE
    vdd: float = 1.8
    temp: float | None = None
    periods: int = design.LOOP_PERIODS
    vctrl: float | None = None
    window: int = meter.WINDOW
    ripple_pp: float = 0.0
    ripple_hz: float = 1e6
    ripple_phase: float = 0.0
    fine_step_at: float | None = None
    fine_step_to: int | None = None
    name: str = "loop"
    extra_saves: list = field(default_factory=list)


@dataclass
class Result:
    run: Run
    frequency_hz: float
    supply_current_a: float
    vctrl_final: float
    measurement: meter.Measurement
    raw_path: Path


def period_s(range_name):
    return 1.0 / design.TARGET_HZ[range_name]


def tc_netlist(netlist, workdir):
    """Copy the cell netlist with res_xhigh_po swapped for the TC-restored copy."""
    if not XHIGH_TC.is_file():
        raise LoopError(f"{XHIGH_TC} is missing (make models)")
    text = Path(netlist).read_text()
    swapped, count = re.subn(rf"\b{XHIGH_KIT}(_\dp\d\d)?\b",
                             lambda match: "xhigh_po_tc" + (match.group(1) or ""), text)
    if count == 0:
        raise LoopError(f"{netlist} holds no {XHIGH_KIT} to restore")
    path = Path(workdir) / "cells_xhigh_tc.spice"
    path.write_text(f".include {XHIGH_TC}\n" + swapped)
    return path


def deck(run, header, netlist):
    """The loop deck: the harness around clip_fll, started near lock from .ic."""
    # A fresh start may sit a quarter off target at a passive corner
    fresh = run.vctrl is None
    tstop = run.periods * period_s(run.range_name) * (design.FRESH_MARGIN if fresh else 1.0)
    vctrl = design.VCTRL_GUESS[run.range_name] if fresh else run.vctrl
    vr = run.vdd * design.DIVIDER_RATIO
    fine_next = run.fine if run.fine_step_to is None else run.fine_step_to
    step_at = tstop * 2 if run.fine_step_at is None else run.fine_step_at
    saves = " ".join(["v(clk_out)", "v(xdut.vctrl)", "i(vsupply)"] + run.extra_saves)
    params = {"vsupply": run.vdd, "range_2m5": int(run.range_name == "2M5"),
              "coarse": run.coarse, "fine": run.fine, "fine_next": fine_next,
              "fine_step_at": step_at, "enable_at": design.ENABLE_AT_S,
              "ripple_pp": run.ripple_pp, "ripple_hz": run.ripple_hz,
              "ripple_delay": run.ripple_phase / run.ripple_hz}
    lines = [f"clip_fll loop run {run.name}", f".include {header}"]
    if run.temp is not None:
        lines.append(f".temp {run.temp:g}")
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    lines += [f".include {netlist}",
              f".include {HARNESS}",
              f".include {TOP}",
              f".include {PHASE_GEN}",
              f".ic v(xdut.vctrl)={vctrl:g} v(xdut.vin)={vr:g} v(xdut.xvco.ring1)=0",
              ".control",
              "set num_threads=1",
              f"save {saves}",
              f"tran {design.TRAN_STEP_S:g} {tstop:g} 0 {design.MAX_STEP_S[run.range_name]:g}",
              f"write {run.name}.raw {saves}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(run, workdir, header, netlist, restore_tc=False):
    """Run one loop deck in workdir and return the meter's result on CLK_OUT."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    cells = tc_netlist(netlist, workdir) if restore_tc else Path(netlist)
    deck_path = workdir / f"{run.name}.sp"
    deck_path.write_text(deck(run, Path(header).resolve(), cells.resolve()))
    log_path = workdir / f"{run.name}.log"
    raw_path = workdir / f"{run.name}.raw"
    if raw_path.exists():
        raw_path.unlink()

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.M) or "aborted" in text:
        raise LoopError(f"ngspice failed on {deck_path} (exit {done.returncode}); see {log_path}")

    time, traces = raw.read(raw_path, ["v(clk_out)", "v(xdut.vctrl)", "i(vsupply)"])
    try:
        measured = meter.measure(time, traces["v(clk_out)"], run.vdd, run.window)
    except meter.MeterError as error:
        raise LoopError(f"{run.name}: {error}") from None
    current = -meter.window_mean(time, traces["i(vsupply)"], measured)
    return Result(run, measured.frequency_hz, current, float(traces["v(xdut.vctrl)"][-1]),
                  measured, raw_path)


def rerun(result, **changes):
    """The same run with changes, starting from the last run's final VCTRL."""
    return replace(result.run, vctrl=result.vctrl_final, **changes)
