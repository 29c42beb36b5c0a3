# ----------------------------------------------------------------------------
# loop.py    Whole-loop ngspice runs of clip_fll
# ----------------------------------------------------------------------------

import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from clipfll import design, meter, ngspice, raw, vco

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
    vctrl: float
    periods: int
    range_name: str = "10M"
    coarse: int = design.NOMINAL_COARSE
    fine: int = design.NOMINAL_FINE
    vdd: float = 1.8
    temp: float | None = None
    window: int = meter.WINDOW
    ripple_pp: float = 0.0
    ripple_hz: float = design.RIPPLE_HZ
    ripple_phase: float = 0.0
    supply_steps: tuple = ()
    lsb_toggle_at: float = 0.0
    name: str = "loop"
    expected_hz: float | None = None
    vin: float | None = None
    bound: float = meter.SETTLE_TOLERANCE
    solver: str = "sparse"


@dataclass
class Result:
    run: Run
    frequency_hz: float
    supply_current_a: float
    vctrl_final: float
    start_dip: float
    measurement: meter.Measurement
    raw_path: Path


SOLVERS = ("sparse", "klu")


def settle_periods(step, bound=meter.SETTLE_TOLERANCE):
    """Output periods for a start |step| off in ln f until the meter's window may open at bound."""
    return meter.opening_periods(step, design.DECAY_PLAN, tolerance=bound)


def run_periods(step, window=meter.WINDOW, bound=meter.SETTLE_TOLERANCE):
    """Output periods for a run whose start is |step| off in ln f: settling, the test spans and the window."""
    return settle_periods(step, bound) + window + design.RUN_MARGIN_PERIODS


def tc_netlist(netlist, workdir):
    """Copy the cell netlist with res_xhigh_po swapped for the TC-restored copy."""
    if not XHIGH_TC.is_file():
        raise LoopError(f"{XHIGH_TC} is missing (make build)")
    text = Path(netlist).read_text()
    swapped, count = re.subn(rf"\b{XHIGH_KIT}(_\dp\d\d)?\b",
                             lambda match: "xhigh_po_tc" + (match.group(1) or ""), text)
    if count == 0:
        raise LoopError(f"{netlist} holds no {XHIGH_KIT} to restore")
    # Runs side by side share the copy, so it is replaced whole, never rewritten in place
    path = Path(workdir) / "cells_xhigh_tc.spice"
    draft = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    draft.write_text(f".include {XHIGH_TC}\n" + swapped)
    os.replace(draft, path)
    return path


def supply_source(run):
    """VDD at the run's level, stepped to each (time, level) of supply_steps, or a square ripple around it.

    The ripple starts low and rises at ripple_delay.
    """
    if run.supply_steps and run.ripple_pp:
        raise LoopError(f"{run.name}: a run either steps or ripples its supply")
    if run.supply_steps:
        points, level = ["0 {vsupply}"], "{vsupply}"
        for at, vdd in run.supply_steps:
            points += [f"{at:.6g} {level}", f"{at + design.SUPPLY_RAMP_S:.6g} {vdd:g}"]
            level = f"{vdd:g}"
        return [f"Vsupply supply_pin 0 pwl({' '.join(points)})"]
    if not run.ripple_pp:
        return ["Vsupply supply_pin 0 {vsupply}"]
    return [f".param ripple_edge = {design.RIPPLE_EDGE_S:g}",
            ".param ripple_half = {0.5/ripple_hz}",
            "Vsupply supply_pin 0 pulse({vsupply - ripple_pp/2} {vsupply + ripple_pp/2} {ripple_delay}",
            "+ {ripple_edge} {ripple_edge} {ripple_half - ripple_edge} {2*ripple_half})"]


def lsb_driver(run):
    """The coarse LSB: a fixed level behind the trim pins' source resistance, or a register that toggles it at lsb_toggle_at.

    The register takes the step on the falling edge of CLK_OUT, which falls
    inside the reset, so the switched plate is recharged from VDD and no charged
    plate is switched while C0 discharges or is sampled. It clears with EN, so
    it starts from an even code.
    """
    if not run.lsb_toggle_at:
        return ["Etc0 tc0_source 0 supply_pin 0 {bit(coarse, 0)}",
                "Rtc0 tc0_source tc0 {trim_ohms}"]
    if run.coarse % 2:
        raise LoopError(f"{run.name}: the LSB step register clears to an even code, not {run.coarse}")
    at = run.lsb_toggle_at
    return [f"Vtc0_request tc0_request 0 pwl(0 0 {at:.6g} 0 {at + design.EDGE_S:.6g} {{vsupply}})",
            "Xtc0_register clk_out tc0_request en 0 0 vdd vdd tc0_held sky130_fd_sc_hd__dfrtn_1",
            "Xtc0_held_n tc0_held 0 0 vdd vdd tc0_n sky130_fd_sc_hd__inv_1",
            "Xtc0_drive tc0_n 0 0 vdd vdd tc0 sky130_fd_sc_hd__inv_1"]


def deck(run, header, netlist):
    """The loop deck: the harness around clip_fll, started near lock from .ic."""
    # A run at an off-target code or corner runs longer or shorter in time
    expected = run.expected_hz or design.TARGET_HZ[run.range_name]
    tstop = run.periods / expected
    vin = run.vin if run.vin is not None else run.vdd * design.DIVIDER_RATIO
    saves = " ".join(["v(clk_out)", "v(xdut.vctrl)", "i(vsupply)"])
    params = {"vsupply": run.vdd, "range_2m5": int(run.range_name == "2M5"),
              "coarse": run.coarse, "fine": run.fine,
              "enable_at": design.ENABLE_AT_S, "ripple_pp": run.ripple_pp,
              "ripple_hz": run.ripple_hz, "ripple_delay": run.ripple_phase / run.ripple_hz}
    if run.solver not in SOLVERS:
        raise LoopError(f"{run.name}: solver {run.solver!r} is not one of {', '.join(SOLVERS)}")
    lines = [f"clip_fll loop run {run.name}", f".include {header}"]
    if run.temp is not None:
        lines.append(f".temp {run.temp:g}")
    if run.solver == "klu":
        lines.append(".option klu")
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    lines += [f".include {netlist}",
              f".include {HARNESS}",
              *supply_source(run),
              "Ven_n en_n 0 pwl(0 {vsupply} {enable_at} {vsupply} {enable_at + edge} 0)",
              "Erange_n range_n 0 supply_pin 0 {1 - range_2m5}",
              *lsb_driver(run),
              f".include {TOP}",
              f".include {PHASE_GEN}",
              f".ic v(xdut.vctrl)={run.vctrl:.5f} v(xdut.vin)={vin:.5f} v(xdut.xvco.ring1)=0",
              ".control",
              "set num_threads=1",
              f"save {saves}",
              f"tran {design.TRAN_STEP_S:g} {tstop:.6g} 0 {design.MAX_STEP_S[run.range_name]:g}",
              f"write {run.name}.raw {saves}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def prepare(workdir, netlist, restore_tc):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return workdir, (tc_netlist(netlist, workdir) if restore_tc else Path(netlist))


def trace(run, workdir, header, netlist, restore_tc=False):
    """Run one loop deck and return its time, traces and raw file, unmeasured."""
    workdir, cells = prepare(workdir, netlist, restore_tc)
    (time, traces), raw_path = _run_once(run, workdir, header, cells)
    return time, traces, raw_path


def _run_once(run, workdir, header, cells):
    try:
        raw_path, _ = ngspice.run(deck(run, Path(header).resolve(), cells.resolve()), workdir, run.name)
    except ngspice.NgspiceError as error:
        raise LoopError(str(error)) from None
    return raw.read(raw_path, ["v(clk_out)", "v(xdut.vctrl)", "i(vsupply)"]), raw_path


def start_dip(run, time, vctrl):
    """How far VCTRL fell from its .ic while the enable clamp was still on."""
    after = design.ENABLE_AT_S + design.DIP_READ_EDGES * design.EDGE_S
    return run.vctrl - float(np.interp(after, time, vctrl))


def simulate(run, workdir, header, netlist, restore_tc=False):
    """Run one loop deck in workdir and return the meter's result on CLK_OUT.

    A run that ends before its settled window is continued once, as a new run
    from its final VCTRL and the first run's dip, which is then close to lock.
    """
    workdir, cells = prepare(workdir, netlist, restore_tc)
    runs = 0
    while True:
        runs += 1
        (time, traces), raw_path = _run_once(run, workdir, header, cells)
        try:
            measured = meter.measure(time, traces["v(clk_out)"], run.vdd, run.window, run.bound)
            break
        except meter.ShortWindow as error:
            if runs > design.CONTINUATIONS:
                raise LoopError(f"{run.name}: {error}") from None
            edges = meter.rising_edges(time, traces["v(clk_out)"], run.vdd / 2,
                                       meter.HYSTERESIS * run.vdd)
            last_hz = 1.0 / float(np.diff(edges[-9:]).mean()) if len(edges) > 9 else None
            dip = start_dip(run, time, traces["v(xdut.vctrl)"])
            run = replace(run, vctrl=float(traces["v(xdut.vctrl)"][-1]) + dip, name=f"{run.name}_more",
                          periods=run_periods(design.START_ERROR, bound=run.bound), expected_hz=last_hz)
        except meter.MeterError as error:
            raise LoopError(f"{run.name}: {error}") from None
    current = -meter.window_mean(time, traces["i(vsupply)"], measured)
    return Result(run, measured.frequency_hz, current, float(traces["v(xdut.vctrl)"][-1]),
                  start_dip(run, time, traces["v(xdut.vctrl)"]), measured, raw_path)


def side_by_side(jobs):
    """Independent jobs (callables) at once, one ngspice process each; results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------------

@dataclass
class Starter:
    """Predicts the locked state of a run from block runs and the loop's own offset.

    The offset is the locked loop's VCTRL less the VCO block's VCTRL for the same
    frequency. It comes from the loading of CLK_VCO and the phase generator's
    supply draw, and is learnt from every finished run. VCTRL starts higher by
    the dip that the enable clamp takes out before EN rises, also learnt. VIN
    starts at the divider's VR at the run's supply and temperature, where the
    locked loop holds it.
    """
    header: Path
    netlist: Path
    workdir: Path
    range_name: str
    restore_tc: bool = False
    offset: float = None
    dip: float = design.ENABLE_DIP_V
    tuning: dict = field(default_factory=dict)
    divider: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.offset is None:
            self.offset = design.VCTRL_OFFSET[self.range_name]

    def _tuning(self, vdd, temp, f_out_hz):
        key = (round(vdd, 4), round(temp, 2))
        if key not in self.tuning:
            name = f"vco_{self.range_name}_{vdd:.2f}v_{temp:g}c".replace(".", "p").replace("-", "m")
            vctrl, gain = vco.lock_vctrl(self.header, self.netlist, self.workdir, self.range_name, vdd,
                                         temp, f_out_hz, name=name)
            self.tuning[key] = (vctrl, gain, f_out_hz)
        return self.tuning[key]

    def block_vctrl(self, vdd, temp, f_out_hz):
        vctrl, gain, f_ref = self._tuning(vdd, temp, f_out_hz)
        return vctrl + math.log(f_ref / f_out_hz) / gain

    def start(self, vdd, temp, f_out_hz):
        return self.block_vctrl(vdd, temp, f_out_hz) + self.offset + self.dip

    def vin(self, vdd, temp):
        key = (round(vdd, 4), round(temp, 2))
        if key not in self.divider:
            self.divider[key] = divider_vr(self.header, self.netlist, self.workdir, vdd, temp,
                                           self.restore_tc)
        return self.divider[key]

    def learn(self, result):
        run = result.run
        if run.temp is None:
            raise LoopError(f"{run.name}: a run that teaches the start offset must set its temperature")
        self.offset = result.vctrl_final - self.block_vctrl(run.vdd, run.temp, result.frequency_hz)
        self.dip = result.start_dip
        return self.offset


def divider_vr(header, netlist, workdir, vdd, temp, restore_tc=False):
    """VR of the front end's divider at vdd and temp, from an operating point."""
    workdir, cells = prepare(workdir, netlist, restore_tc)
    name = f"divider_{vdd:.2f}v_{temp:g}c".replace(".", "p").replace("-", "m")
    pins = ["vdd", "0", "0", "vdd", "0", "0", "0", "vdd"] + ["0"] * 12 + ["vin", "vrs"]
    text = "\n".join([f"fll_frontend divider {name}",
                      f".include {Path(header).resolve()}",
                      f".temp {temp:g}",
                      f".include {cells.resolve()}",
                      f"Vsupply vdd 0 {vdd:g}",
                      f"Xfrontend {' '.join(pins)} fll_frontend",
                      ".control",
                      "set num_threads=1",
                      "op",
                      "print v(xfrontend.vr)",
                      ".endc",
                      ".end",
                      ""])
    try:
        ngspice.run(text, workdir, name)
    except ngspice.NgspiceError as error:
        raise LoopError(str(error)) from None
    log = (workdir / f"{name}.log").read_text(errors="replace")
    match = re.search(r"v\(xfrontend\.vr\)\s*=\s*(\S+)", log)
    if not match:
        raise LoopError(f"ngspice printed no VR; see {workdir / name}.log")
    vr = float(match.group(1))
    if not 0 < vr < vdd:
        raise LoopError(f"{workdir / name}.sp: VR of {vr:g} V lies outside the supply")
    return vr
