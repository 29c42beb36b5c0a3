# ----------------------------------------------------------------------------
# frontend.py    Balance period of the RC front end
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clipfll import design, loop, ngspice, raw

# Search
TOLERANCE       = 1e-4
MAX_RUNS        = 8
SETTLED_V       = 20e-6
NOISE_V         = 100e-6
SEED_NOISE_V    = 1e-3
MAX_RATIO       = 0.9

# Bench
# Gear at reltol 1e-5 agrees with gear and trap at 1e-6 to 0.01% in drift. At
# reltol 1e-4 both methods read the drift up to 0.06% off, so keep the tolerance.
PERIODS         = 6
STEP_PER_TV     = 50
MAX_STEP_PER_TV = 25
EDGE_S          = 0.15e-9
METHOD          = "gear"
RELTOL          = 1e-5
LOAD_F          = 20e-15
READ_AT_TV      = 3.95

# Drift
DRIFT_TEMPS     = (-40.0, 27.0, 125.0)
DRIFT_JOBS      = 3
REFERENCE_TEMP  = 27.0
TC1_SCALES      = (0.85, 1.15)
TC1_PARAM       = "xhigh_tc1_scale"

INVERTER        = "sky130_fd_sc_hd__inv_1"
KIT_CELLS       = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SIGNALS         = ["v(vin)", "v(vrs)", "v(xdut.vc)"]


class BalanceError(RuntimeError):
    pass


@dataclass
class Probe:
    tv_s: float
    residual: float
    tau_s: float
    vin_v: float
    vrs_v: float
    cpu_s: float


@dataclass
class Search:
    tv_s: float
    iterations: int
    points: list


@dataclass
class Balance:
    period_s: float
    frequency_hz: float
    iterations: int
    tv_s: float
    temp: float
    vdd: float
    cpu_s: float
    probes: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Secant search
# ----------------------------------------------------------------------------

def secant(residual, first, second, tolerance=TOLERANCE, max_runs=MAX_RUNS):
    """Root of residual(tv) from two starting points, to a relative step of tolerance."""
    if not (first > 0 and second > 0) or first == second:
        raise BalanceError(f"the search needs two distinct positive starts, not {first:g} and {second:g}")
    points = [(first, residual(first)), (second, residual(second))]

    while True:
        (x0, f0), (x1, f1) = points[-2:]
        if not (np.isfinite(f0) and np.isfinite(f1)):
            raise BalanceError(f"residual is not finite near Tv = {x1:g} s")
        if f1 == f0:
            raise BalanceError(f"residual does not change between Tv = {x0:g} s and {x1:g} s")

        # A wild step from a bad start is cut to a factor of two
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        x2 = min(max(x2, x1 / 2), x1 * 2)
        if abs(x2 - x1) <= tolerance * x2:
            return Search(x2, len(points), points)

        if len(points) >= max_runs:
            raise BalanceError(f"no balance to {tolerance:g} in {max_runs} runs "
                               f"(last steps {x0:g} s, {x1:g} s, {x2:g} s)")
        points.append((x2, residual(x2)))


def settled(samples, label="VIN", settled_v=SETTLED_V, noise_v=NOISE_V):
    """Final value of a sampled voltage that settles by a fixed ratio per sample."""
    if len(samples) < 3:
        raise BalanceError(f"{label} needs three samples to extrapolate, got {len(samples)}")
    first, middle, last = samples[-3:]
    move_1 = middle - first
    move_2 = last - middle
    if abs(move_2) <= settled_v:
        return last
    ratio = move_2 / move_1 if move_1 else np.inf
    if abs(ratio) < MAX_RATIO:
        return last + move_2 * ratio / (1 - ratio)

    # Moves within the simulator's noise give no ratio, so average them
    if max(abs(move_1), abs(move_2)) <= noise_v:
        return (middle + last) / 2
    raise BalanceError(f"{label} is not settling (moves {move_1 * 1e3:.3f} mV, {move_2 * 1e3:.3f} mV)")


def shifts_pct(periods, reference=27.0):
    """Signed change of each period against the one at reference, and the largest magnitude."""
    if reference not in periods:
        raise BalanceError(f"no period at {reference:g} C to compare with")
    base = periods[reference]
    if not base > 0 or not all(value > 0 for value in periods.values()):
        raise BalanceError("a period is not positive")
    shifts = {temp: (value / base - 1) * 100 for temp, value in periods.items() if temp != reference}
    if not shifts:
        raise BalanceError("no temperature besides the reference")
    return shifts, max(abs(value) for value in shifts.values())


# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------

def bits(code):
    if not 0 <= code <= design.CODE_MAX:
        raise BalanceError(f"code {code} is outside 0 to {design.CODE_MAX}")
    return [(code >> k) & 1 for k in range(6)]


def inverter_cell(netlist, workdir):
    """The TRIM drivers' cell, from the netlist if it is listed there, else from the kit."""
    if re.search(rf"^\.subckt\s+{INVERTER}\s", Path(netlist).read_text(), re.M | re.I):
        return None
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit.is_file():
        raise BalanceError(f"{INVERTER} is not in {netlist}, and {kit} is missing")
    match = re.search(rf"^\.subckt\s+{INVERTER}\s.*?^\.ends", kit.read_text(), re.M | re.S)
    if not match:
        raise BalanceError(f"no {INVERTER} in {kit}")
    path = Path(workdir) / f"{INVERTER}.spice"
    path.write_text(f"* {INVERTER}, copied from {kit} by clipfll.frontend\n{match.group(0)}\n")
    return path


def deck(tv, header, netlist, inverter, *, range_name, coarse, fine, vdd, temp, starts, name,
         tc1_scale=None):
    tstop = PERIODS * 4 * tv
    on_10m, on_2m5 = (1, 0) if range_name == "10M" else (0, 1)
    trim_pins = [(f"c{k}", bit) for k, bit in enumerate(bits(coarse))]
    trim_pins += [(f"f{k}", bit) for k, bit in enumerate(bits(fine))]

    lines = [f"fll_frontend balance run {name}",
             f".include {header}",
             f".temp {temp:g}",
             f".param vdd = {vdd:g}",
             f".param tv = {tv:.9g}",
             f".param edge = {EDGE_S:g}",
             f".options method = {METHOD} reltol = {RELTOL:g}",
             f".include {netlist}"]

    # A later .param wins in ngspice, so this overrides the model file's own 1
    if tc1_scale is not None:
        lines.append(f".param {TC1_PARAM} = {tc1_scale:g}")
    if inverter is not None:
        lines.append(f".include {inverter}")

    # Supply
    lines += ["Vsupply supply_pin 0 {vdd}",
              f"Rsupply supply_pin vdd {design.SUPPLY_OHMS:g}"]

    # Phases through the phase generator's output cell
    lines += [
        "Vrst_b_in rst_b_in 0 pulse(0 {vdd} {0.5*tv - edge/2} {edge} {edge} {3*tv - edge} {4*tv})",
        "Vrst_in   rst_in   0 pulse({vdd} 0 {0.5*tv - edge/2} {edge} {edge} {3*tv - edge} {4*tv})",
        f"Vdch10_in dch10_in 0 pulse(0 {{vdd*{on_10m}}} {{tv - edge/2}} {{edge}} {{edge}} {{tv - edge}} {{4*tv}})",
        f"Vdch25_in dch25_in 0 pulse(0 {{vdd*{on_2m5}}} {{tv - edge/2}} {{edge}} {{edge}} {{tv - edge}} {{4*tv}})",
        "Vsmp_in   smp_in   0 pulse(0 {vdd} {2.5*tv - edge/2} {edge} {edge} {0.5*tv - edge} {4*tv})",
        "Vsmp_b_in smp_b_in 0 pulse({vdd} 0 {2.5*tv - edge/2} {edge} {edge} {0.5*tv - edge} {4*tv})"]
    for source, pin in [("rst_b_in", "ph_rst_b"), ("rst_in", "ph_rst"), ("dch10_in", "ph_dchg_10m"),
                        ("dch25_in", "ph_dchg_2m5"), ("smp_in", "ph_smp"), ("smp_b_in", "ph_smp_b")]:
        lines.append(f"Xbuf_{pin} {source} 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")

    # Trim code through kit inverters, each source holding the complement
    for pin, bit in trim_pins:
        lines.append(f"Vt{pin}_n t{pin}_n 0 {{vdd*{1 - bit}}}")
        lines.append(f"Xinv_t{pin} t{pin}_n 0 0 vdd vdd t{pin} {INVERTER}")

    # Device under test and OTA load
    trim_nets = " ".join(f"t{pin}" for pin, _ in trim_pins)
    lines += ["Xdut vdd 0 ph_rst_b ph_rst ph_dchg_10m ph_dchg_2m5 ph_smp ph_smp_b",
              f"+ {trim_nets} vin vrs fll_frontend",
              f"Cota_vin vin 0 {LOAD_F:g}",
              f"Cota_vrs vrs 0 {LOAD_F:g}",
              ".ic " + " ".join(f"v({node})={value:.7g}" for node, value in starts.items())]

    saves = " ".join(SIGNALS)
    lines += [".control",
              "set num_threads=1",
              f"save {saves}",
              f"tran {tv / STEP_PER_TV:.6g} {tstop:.9g} 0 {tv / MAX_STEP_PER_TV:.6g}",
              f"write {name}.raw {saves}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def read_probe(path, tv, cpu_s=0.0, noise_v=NOISE_V):
    """Residual ln(VIN/VRS) of one run, both extrapolated to their settled values."""
    time, traces = raw.read(path, SIGNALS)
    cycle = 4 * tv
    if time[-1] < PERIODS * cycle * (1 - 1e-6):
        raise BalanceError(f"{path}: run ends at {time[-1]:g} s, before {PERIODS * cycle:g} s")

    # VIN held before each sample
    held = [float(np.interp((k + READ_AT_TV / 4) * cycle, time, traces["v(vin)"]))
            for k in range(PERIODS)]
    vin = settled(held, f"VIN in {Path(path).name}", noise_v=noise_v)

    # VRS over each output period, tracking in reset and held after
    means = []
    for k in range(PERIODS):
        window = (time >= k * cycle) & (time <= (k + 1) * cycle)
        if np.count_nonzero(window) < 10:
            raise BalanceError(f"{path}: too few points in period {k + 1}")
        span = time[window][-1] - time[window][0]
        means.append(float(np.trapezoid(traces["v(vrs)"][window], time[window]) / span))
    vrs = settled(means, f"VRS in {Path(path).name}", noise_v=noise_v)

    # Discharge time constant of the last discharge
    start = (PERIODS - 1) * cycle
    t1 = start + 1.15 * tv
    t2 = start + 1.85 * tv
    vc1 = float(np.interp(t1, time, traces["v(xdut.vc)"]))
    vc2 = float(np.interp(t2, time, traces["v(xdut.vc)"]))
    if not (vin > 0 and vrs > 0 and vc1 > vc2 > 0):
        raise BalanceError(f"{path}: no sensible discharge (VIN {vin:g} V, VRS {vrs:g} V, "
                           f"VC {vc1:g} V to {vc2:g} V)")
    tau = (t2 - t1) / np.log(vc1 / vc2)
    return Probe(tv, float(np.log(vin / vrs)), float(tau), vin, vrs, cpu_s)


def run_ngspice(deck_text, workdir, name):
    try:
        return ngspice.run(deck_text, workdir, name)
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None


# ----------------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------------

def scalable_tc1(model):
    """Refuse a restored res_xhigh_po that has no tc1 scale, since the override would do nothing."""
    model = Path(model)
    if not model.is_file():
        raise BalanceError(f"{model} is missing (make build)")
    if not re.search(rf"^\.param\s+{TC1_PARAM}\s*=", model.read_text(), re.M):
        raise BalanceError(f"{model} defines no {TC1_PARAM} (make build)")


def balance(header, netlist, workdir, *, range_name="10M", coarse=design.NOMINAL_COARSE,
            fine=design.NOMINAL_FINE, vdd=1.8, temp=27.0, restore_tc=True, tc1_scale=None,
            name="balance"):
    """Output period 4 Tv at which the settled VIN equals VRS, by a secant search on Tv."""
    if range_name not in design.TARGET_HZ:
        raise BalanceError(f"range {range_name} is not 10M or 2M5")
    if tc1_scale is not None:
        if not restore_tc:
            raise BalanceError("tc1 can be scaled only on the restored res_xhigh_po")
        scalable_tc1(loop.XHIGH_TC)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(loop.SPICEINIT)
    if not Path(header).is_file():
        raise BalanceError(f"header {header} is missing")
    if not Path(netlist).is_file():
        raise BalanceError(f"netlist {netlist} is missing")
    try:
        cells = loop.tc_netlist(netlist, workdir) if restore_tc else Path(netlist)
    except loop.LoopError as error:
        raise BalanceError(str(error)) from None
    inverter = inverter_cell(netlist, workdir)
    probes = {}

    def probe(tv):
        run_name = f"{name}_{len(probes) + 1}"

        # Start from the nearest run's settled state, or VIN at VR
        starts = {"vin": vdd * design.DIVIDER_RATIO}
        if probes:
            near = min(probes.values(), key=lambda item: abs(item.tv_s - tv))
            starts = {"vin": near.vin_v * np.exp((near.tv_s - tv) / near.tau_s),
                      "xdut.vr": near.vrs_v, "vrs": near.vrs_v}

        text = deck(tv, Path(header).resolve(), cells.resolve(),
                    inverter.resolve() if inverter else None, range_name=range_name, coarse=coarse,
                    fine=fine, vdd=vdd, temp=temp, starts=starts, name=run_name, tc1_scale=tc1_scale)
        raw_path, cpu = run_ngspice(text, workdir, run_name)

        # The first run only seeds the search, so it may carry more noise
        noise = NOISE_V if probes else SEED_NOISE_V
        try:
            probes[tv] = read_probe(raw_path, tv, cpu, noise)
        except raw.RawError as error:
            raise BalanceError(str(error)) from None
        return probes[tv].residual

    # Second start from the first run's own discharge slope
    first = 0.25 / design.TARGET_HZ[range_name]
    probe(first)
    second = first + probes[first].tau_s * probes[first].residual
    search = secant(lambda tv: probes[tv].residual if tv in probes else probe(tv), first, second)

    return outcome(search, temp, vdd, list(probes.values()))


def outcome(search, temp, vdd, probes):
    """The output period is four VCO periods, one of which is the discharge."""
    tv = search.tv_s
    return Balance(period_s=4 * tv, frequency_hz=0.25 / tv, iterations=search.iterations, tv_s=tv,
                   temp=temp, vdd=vdd, cpu_s=sum(item.cpu_s for item in probes), probes=probes)


# ----------------------------------------------------------------------------
# Drift command
# ----------------------------------------------------------------------------

def signoff_conditions():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BalanceError(f"{', '.join(missing)} not set; run through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BalanceError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not 1.0 < vdd < 2.5:
        raise BalanceError(f"SIGNOFF_VDD = {vdd:g} V is no supply of this block")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), vdd)


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def scale_label(scale):
    return f"tc1_{scale:.2f}".replace(".", "p")


def drift(header, netlist, workdir, vdd, *, restore_tc=True, jobs=DRIFT_JOBS, **options):
    """Balances at the drift temperatures, run side by side in their own folders."""
    nominal, _ = spread(header, netlist, workdir, vdd, scales=(), restore_tc=restore_tc, jobs=jobs,
                        **options)
    return nominal


def spread(header, netlist, workdir, vdd, *, scales=TC1_SCALES, restore_tc=True, jobs=DRIFT_JOBS,
           **options):
    """Nominal balances and those with res_xhigh_po's tc1 scaled, all side by side.

    The scaled runs skip 27 C and share the nominal 27 C balance as their
    reference. tc1 enters as tc1 (T - 25), so the scale moves the 27 C period
    by 2 K of its effect: at tt the scaled balances at 27 C read +0.015%
    (0.85) and -0.009% (1.15) against the nominal one, at the search's
    tolerance and far below the 0.9% that the scale moves 125 C.
    """
    if scales and not restore_tc:
        raise BalanceError("tc1 can be scaled only on the restored res_xhigh_po")
    points = [(None, temp) for temp in DRIFT_TEMPS]
    points += [(scale, temp) for scale in scales for temp in DRIFT_TEMPS if temp != REFERENCE_TEMP]

    def one(point):
        scale, temp = point
        label = temp_label(temp) if scale is None else f"{scale_label(scale)}_{temp_label(temp)}"
        return point, balance(header, netlist, Path(workdir) / f"balance_{label}", vdd=vdd, temp=temp,
                              restore_tc=restore_tc, tc1_scale=scale, name=f"balance_{label}",
                              **options)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(pool.map(one, points))
    nominal = {temp: found[(None, temp)] for temp in DRIFT_TEMPS}
    scaled = {scale: {temp: found[(scale, temp)] for temp in DRIFT_TEMPS if temp != REFERENCE_TEMP}
              for scale in scales}
    return nominal, scaled


def print_drift(points, reference_s, prefix, out):
    """Periods and shifts of balances at the drift temperatures against the 27 C period, and the worst shift."""
    periods = {REFERENCE_TEMP: reference_s}
    periods.update({temp: result.period_s for temp, result in points.items()})
    shifts, worst = shifts_pct(periods, REFERENCE_TEMP)
    for temp, result in points.items():
        print(f"period_{prefix}{temp_label(temp)}_ns = {result.period_s * 1e9:.5f}", file=out)
    for temp, shift in shifts.items():
        print(f"shift_{prefix}{temp_label(temp)}_pct = {shift:.4f}", file=out)
    print(f"drift_{prefix}pct = {worst:.4f}", file=out)


def report(results, out, scaled=None):
    reference_s = results[REFERENCE_TEMP].period_s
    print_drift(results, reference_s, "", out)

    # Scaled tc1 against the shared nominal reference
    balances = list(results.values())
    for scale, points in (scaled or {}).items():
        print_drift(points, reference_s, f"{scale_label(scale)}_", out)
        balances += list(points.values())

    print(f"runs = {sum(result.iterations for result in balances)}", file=out)
    print(f"cpu_s = {sum(result.cpu_s for result in balances):.1f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front-end balance period against temperature")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("drift", help="drift of the 10 MHz balance period from 27 C")
    command.add_argument("--flat-tc", action="store_true",
                         help="keep the kit's res_xhigh_po, which ngspice runs flat in temperature "
                              "(no tc1 spread then)")
    command.add_argument("--jobs", type=int, help="balance points run at once (default CLIPFLL_JOBS or 3)")
    args = parser.parse_args(argv)

    try:
        jobs = args.jobs or int(os.environ.get("CLIPFLL_JOBS", DRIFT_JOBS))
        header, netlist, workdir, vdd = signoff_conditions()
        scales = () if args.flat_tc else TC1_SCALES
        results, scaled = spread(header, netlist, workdir, vdd, scales=scales, restore_tc=not args.flat_tc,
                                 jobs=jobs)
        report(results, sys.stdout, scaled)
    except (BalanceError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
