# ----------------------------------------------------------------------------
# vco.py    VCO block runs that predict the locked VCTRL
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from clipfll import design

PAIR_V = 0.04
NEAR_V = 0.02
ROUNDS = 6
SEARCH_DOWN_V = 0.15
PERIODS = 6
SLOWEST = 0.5
MAX_STEP_S = 0.25e-9

class VcoError(RuntimeError):
    pass


def deck(header, netlist, range_name, vdd, temp, points, run_s, name):
    points_text = " ".join(f"{value:.4f}" for value in points)
    return "\n".join([
        f"fll_vco tuning points {name}",
        f".include {header}",
        f".temp {temp:g}",
        f".param vsupply={vdd:g}",
        f".include {netlist}",
        "",
        "Vsupply vdd 0 {vsupply}",
        "Vctrl vctrl 0 0.8",
        f"Vselect select 0 {vdd if range_name == '2M5' else 0:g}",
        "Xselect_n select 0 0 vdd vdd range_b sky130_fd_sc_hd__inv_1",
        "Xselect range_b 0 0 vdd vdd range sky130_fd_sc_hd__inv_1",
        "Xvco vdd 0 vctrl range range_b clk_vco fll_vco",
        "Cload clk_vco 0 20f",
        ".ic v(xvco.ring1)=0",
        "",
        ".control",
        "set num_threads=1",
        f"let half = {vdd / 2:g}",
        f"foreach point {points_text}",
        "  alter vctrl dc = $point",
        f"  tran 20p {run_s:.4g} 0 {MAX_STEP_S:g}",
        "  let tp = -1",
        f"  meas tran tp trig v(clk_vco) val=$&half rise=2 targ v(clk_vco) val=$&half rise={PERIODS + 2}",
        "  echo point $point $&tp",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        ""])


def frequencies(header, netlist, workdir, range_name, vdd, temp, points, run_s, name):
    """CLK_VCO frequency at each VCTRL point; NaN where the ring runs too slowly to measure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), range_name, vdd, temp,
                         points, run_s, name))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                          env=env)
    (workdir / f"{name}.log").write_text(done.stdout + done.stderr)
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"point\s+(\S+)\s+(\S+)", line)
        if match:
            found[round(float(match.group(1)), 4)] = float(match.group(2))
    if done.returncode != 0 or len(found) != len(points):
        raise VcoError(f"ngspice failed on {path} (exit {done.returncode}, {len(found)} of "
                       f"{len(points)} points); see {name}.log")
    periods = np.array([found[round(float(value), 4)] for value in points])
    with np.errstate(divide="ignore"):
        return np.where(periods > 0, (PERIODS / np.where(periods > 0, periods, 1.0)), np.nan)


def through(points, freqs, target):
    """VCTRL where the line through two points in ln f reaches ln target."""
    (v1, v2), (f1, f2) = points, freqs
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise VcoError("the pair of tuning points does not define a gain")
    return float(v1 + np.log(target / f1) * (v2 - v1) / np.log(f2 / f1))


def lock_vctrl(header, netlist, workdir, range_name, vdd, temp, f_out_hz, guess=None, name="vco"):
    """VCTRL at which the VCO alone runs at four times f_out_hz, and the gain -d ln f / d VCTRL there."""
    target = 4 * f_out_hz
    run_s = (PERIODS + 3) / (SLOWEST * target)
    vctrl = design.VCTRL_GUESS[range_name] if guess is None else guess
    step = PAIR_V
    for round_number in range(ROUNDS):
        pair = (round(vctrl, 4), round(vctrl + step, 4))
        freqs = frequencies(header, netlist, workdir, range_name, vdd, temp, pair, run_s,
                            f"{name}_{round_number}")
        if not np.all(np.isfinite(freqs)):
            # Too slow to count within the run: more control current
            vctrl, step = vctrl - SEARCH_DOWN_V, PAIR_V
            continue
        estimate = through(pair, freqs, target)
        gain = float(np.log(freqs[0] / freqs[1]) / step)
        if abs(estimate - vctrl) < NEAR_V:
            return estimate, gain
        vctrl, step = estimate, NEAR_V
    raise VcoError(f"no VCTRL for {target / 1e6:.3f} MHz within {ROUNDS} rounds")
