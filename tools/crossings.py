#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block testbenches at the crossings of the corners
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Cases and benches
# ----------------------------------------------------------------------------
# The sign-off corners run beside the crossings, through the same header and
# cells, so that every crossing is read against its own reference.

CASES = {
    "tt":         dict(process="tt", temp=27,  vdd=1.8,  res="nom",  cap="nom"),
    "slow":       dict(process="ss", temp=-40, vdd=1.62, res="high", cap="high"),
    "fast":       dict(process="ff", temp=125, vdd=1.98, res="low",  cap="low"),
    "ss_cold":    dict(process="ss", temp=-40, vdd=1.62, res="nom",  cap="nom"),
    "ff_hot_low": dict(process="ff", temp=125, vdd=1.62, res="nom",  cap="nom"),
    "ss_rc_low":  dict(process="ss", temp=27,  vdd=1.8,  res="low",  cap="low"),
    "ff_rc_high": dict(process="ff", temp=27,  vdd=1.8,  res="high", cap="high"),
    "fs_cold":    dict(process="fs", temp=-40, vdd=1.62, res="nom",  cap="nom"),
    "sf_cold":    dict(process="sf", temp=-40, vdd=1.62, res="nom",  cap="nom"),
}

BENCHES = ["frontend_phases", "frontend_trim", "frontend_leakage", "integrator_gain",
           "integrator_balance", "integrator_slew", "vco_tuning", "vco_supply"]

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# Each entry holds the bench, the figure and its lowest and highest value.
# None leaves a side open.

BUDGETS = [
    ("integrator_gain",    "loop_gain_10m",             0.15, 0.3),
    ("integrator_gain",    "loop_gain_2m5",             0.15, 0.3),
    ("integrator_gain",    "a_db_10m",                  40,   None),
    ("integrator_gain",    "a_db_2m5",                  40,   None),
    ("integrator_balance", "dv_mv_10m",                 None, 30),
    ("integrator_balance", "dv_mv_2m5",                 None, 30),
    ("integrator_balance", "held_error_mv_10m",         None, 1),
    ("integrator_balance", "held_error_mv_2m5",         None, 1),
    ("integrator_slew",    "slew_up_mv_10m",            40,   None),
    ("integrator_slew",    "slew_cycle_mv_2m5",         40,   None),
    ("vco_tuning",         "k_vco_10m_per_v",           None, 8),
    ("vco_tuning",         "k_vco_2m5_per_v",           None, 8),
    ("vco_tuning",         "clk_out_ratio_10m_vctrl_0", 0.2499, 0.2501),
    ("vco_tuning",         "toggle_margin_pct",         0,    None),
    ("vco_tuning",         "f_10m_vctrl_vdd_mhz",       0,    20),
    ("vco_tuning",         "f_2m5_vctrl_vdd_mhz",       0,    5),
    ("vco_tuning",         "vctrl_minus_vbal_10m_mv",   None, 30),
    ("vco_tuning",         "vctrl_minus_vbal_2m5_mv",   None, 30),
    ("frontend_phases",    "q_reset_10m_fc",            None, 1),
    ("frontend_phases",    "q_smp_hold_10m_fc",         -1,   1),
    ("frontend_phases",    "reset_err_half_10m_pct",    None, 0.01),
    ("frontend_trim",      "reset_err_half_cmax_pct",   None, 0.01),
    ("frontend_trim",      "fine_step_pct",             None, 0.08),
    ("frontend_trim",      "overlap_coarse_steps",      1.5,  None),
    ("frontend_trim",      "trim_f_low_10m_mhz",        None, 10),
    ("frontend_trim",      "trim_f_high_10m_mhz",       10,   None),
    ("frontend_trim",      "trim_f_low_2m5_mhz",        None, 2.5),
    ("frontend_trim",      "trim_f_high_2m5_mhz",       2.5,  None),
    ("frontend_leakage",   "leak_err_10m_pct",          None, 0.15),
    ("frontend_leakage",   "leak_err_2m5_pct",          None, 0.4),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*((?i:error)\b|meas\b.*\bfailed!)")


def header(case):
    """Model and corner section of the kit, as the kit's own .lib sections build it."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    process, res, cap = case["process"], case["res"], case["cap"]
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f"* {process}, {case['vdd']} V, {case['temp']} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {kit / 'continuous' / name}.spice")
    lines += [f".include {kit / 'corners' / process}.spice",
              f".include {kit / 'corners' / process / 'specialized_cells.spice'}",
              f".include {kit / 'rescap' / rescap}.spice",
              f".include {kit / 'rescap' / rescap}__lin.spice",
              ".option seed=1",
              f".temp {case['temp']}",
              f".param vdd={case['vdd']}"]
    return lines


def copy_subcircuits(netlist, pattern, target, what):
    """Copy the subcircuits of a netlist whose names match, such as signoff's extracted cells."""
    keep, cells = False, []
    for line in netlist.read_text().splitlines():
        if re.match(rf"^\.subckt\s+{pattern}", line, re.IGNORECASE):
            keep = True
        if keep:
            cells.append(line)
        if keep and re.match(r"^\.ends\b", line, re.IGNORECASE):
            keep = False
    if not cells:
        raise ValueError(f"{netlist} holds no {what}")
    target.write_text(f"* {what} copied from {netlist} by crossings.py\n" + "\n".join(cells) + "\n")
    return target


def kit_cells(netlist, target):
    return copy_subcircuits(netlist, r"sky130_fd_sc_hd__", target, "sky130_fd_sc_hd cells")


def extracted_frontend(netlist, target):
    return copy_subcircuits(netlist, r"fll_frontend\s", target, "fll_frontend")


def deck(bench, case, cells=None, frontend=None):
    """The bench's own deck under the case's header, with its includes made absolute."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = Path(match.group(1))
            if not path.is_absolute():
                path = ROOT / path if (ROOT / path).exists() else (source.parent / path).resolve()
            if not path.exists():
                raise FileNotFoundError(f"{bench}: {path} is missing (run make build)")
            if cells and path.name == "sky130_fd_sc_hd.spice":
                path = cells
            if frontend and path.name == "fll_frontend.spice":
                path = frontend
            line = f".include {path}"
        elif re.match(r"^\.(lib|temp)\b", line, re.IGNORECASE) or re.match(r"^\.param\s+vdd\s*=", line):
            raise ValueError(f"{bench}: the deck sets its own corner ({line.strip()})")
        body.append(line)
    return "\n".join([lines[0]] + header(case) + body) + "\n"


def run(bench, name, folder, cells, frontend):
    work = folder / name / bench
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck(bench, CASES[name], cells, frontend))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    figures, problems = {}, []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif FAILED.match(line):
            problems.append(line.strip())
    if done.returncode != 0:
        problems.append(f"ngspice exit {done.returncode}")
    if not figures:
        problems.append("no figures")
    return bench, name, figures, problems


# ----------------------------------------------------------------------------
# Figures derived from two benches
# ----------------------------------------------------------------------------

def derive(results):
    for name in CASES:
        phases = results.get(("frontend_phases", name), {})
        trim = results.get(("frontend_trim", name), {})
        # Capacitance on the active tap, as if all of its charge came from there
        if "q_tap_10m_fc" in phases and "vc_end_10m_v" in phases:
            phases["c_tap_10m_ff"] = phases["q_tap_10m_fc"]/phases["vc_end_10m_v"]

        # VCTRL that the VCO needs against the OTA's balance point
        vco = results.get(("vco_tuning", name), {})
        gain = results.get(("integrator_gain", name), {})
        for rng in ("10m", "2m5"):
            if f"vctrl_lock_{rng}_v" in vco and f"vbal_v_{rng}" in gain:
                offset = 1e3*(vco[f"vctrl_lock_{rng}_v"] - gain[f"vbal_v_{rng}"])
                vco[f"vctrl_minus_vbal_signed_{rng}_mv"] = offset
                vco[f"vctrl_minus_vbal_{rng}_mv"] = abs(offset)

        # Lock point of integrator_balance's own VCO search against vco_tuning's
        held = results.get(("integrator_balance", name), {})
        for rng in ("10m", "2m5"):
            if f"vctrl_lock_{rng}_v" in vco and f"vlock_vco_{rng}" in held:
                held[f"vlock_vco_minus_tuning_mv_{rng}"] = 1e3*(held[f"vlock_vco_{rng}"] - vco[f"vctrl_lock_{rng}_v"])

        # Reach of the trim, taking f as proportional to 1/C from the nominal code
        for rng in ("10m", "2m5"):
            if f"f_{rng}_mhz" in phases and {"c_nominal_pf", "cmin_pf", "cmax_pf"} <= trim.keys():
                f_nominal = phases[f"f_{rng}_mhz"]
                trim[f"trim_f_low_{rng}_mhz"] = f_nominal*trim["c_nominal_pf"]/trim["cmax_pf"]
                trim[f"trim_f_high_{rng}_mhz"] = f_nominal*trim["c_nominal_pf"]/trim["cmin_pf"]


def judge(results, benches, names):
    misses = []
    for bench, figure, lowest, highest in BUDGETS:
        if bench not in benches:
            continue
        for name in names:
            value = results.get((bench, name), {}).get(figure)
            if value is None:
                misses.append((bench, figure, name, None, "no figure"))
            elif lowest is not None and value < lowest:
                misses.append((bench, figure, name, value, f"below {lowest}"))
            elif highest is not None and value > highest:
                misses.append((bench, figure, name, value, f"above {highest}"))
    return misses


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the block testbenches at the crossings.")
    parser.add_argument("folder", type=Path, help="run folder, outside the project")
    parser.add_argument("--cases", default=",".join(CASES), help="cases, with commas between them")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--cells", type=Path,
                        help="netlist whose standard cells replace the kit's schematic ones, "
                             "such as the cells.spice of a signoff sim run")
    parser.add_argument("--frontend", type=Path,
                        help="netlist whose extracted fll_frontend replaces the schematic, "
                             "such as the cells.spice of a signoff sim run of frontend_drift")
    args = parser.parse_args()

    names = args.cases.split(",")
    benches = args.benches.split(",")
    unknown = [name for name in names if name not in CASES] + [bench for bench in benches if bench not in BENCHES]
    if unknown:
        parser.error(f"unknown case or bench: {', '.join(unknown)}")
    folder = args.folder.resolve()
    if ROOT in folder.parents or folder == ROOT:
        parser.error("the run folder must lie outside the project")

    folder.mkdir(parents=True, exist_ok=True)
    cells = kit_cells(args.cells.resolve(), folder / "kit_cells.spice") if args.cells else None
    frontend = (extracted_frontend(args.frontend.resolve(), folder / "fll_frontend_extracted.spice")
                if args.frontend else None)

    results, problems = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, bench, name, folder, cells, frontend) for bench in benches for name in names]
        for job in concurrent.futures.as_completed(jobs):
            bench, name, figures, trouble = job.result()
            results[(bench, name)] = figures
            if trouble:
                problems[f"{bench} {name}"] = trouble
            print(f"{bench:20s} {name:12s} {'failed' if trouble else 'ran'}", flush=True)

    derive(results)
    misses = judge(results, benches, names)
    report = {"cases": {name: CASES[name] for name in names},
              "cells": str(args.cells.resolve()) if args.cells else "kit schematic netlists",
              "frontend": str(args.frontend.resolve()) if args.frontend else "schematic",
              "figures": {f"{bench} {name}": figures for (bench, name), figures in sorted(results.items())},
              "problems": problems,
              "misses": [dict(bench=bench, figure=figure, case=name, value=value, budget=why)
                         for bench, figure, name, value, why in misses]}
    (folder / "crossings.json").write_text(json.dumps(report, indent=1))

    for bench, figure, name, value, why in misses:
        print(f"miss  {bench:20s} {figure:28s} {name:12s} {value!s:>12s}  {why}")
    for key, trouble in problems.items():
        print(f"fail  {key}: {trouble[0]}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
