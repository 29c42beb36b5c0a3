#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_sample.py    CPU of the ngspice runs of each testbench
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
FOLDER = re.compile(r"^build/signoff/([^/]+)/spec/([^/]+)/([^/]+)")


def ngspice_processes():
    """(pid, start tick, CPU seconds, working folder) of every ngspice process now running."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            if not stat[stat.index("(") + 1:stat.rindex(")")].startswith("ngspice"):
                continue
            fields = stat[stat.rindex(")") + 2:].split()
            cpu = (int(fields[11]) + int(fields[12])) / TICKS
            found.append((int(entry.name), int(fields[19]), cpu, os.readlink(entry / "cwd")))
        except (OSError, ValueError, IndexError):
            continue
    return found


def where(folder, root):
    """Configuration, testbench and corner (with its sample) of a signoff run folder under root, or None."""
    try:
        inside = Path(folder).relative_to(root).as_posix()
    except ValueError:
        return None
    match = FOLDER.search(inside)
    if not match:
        return None
    config, bench, point = match.groups()
    return config.replace(".sim.", ":"), bench, point


def sample(out, every, root):
    """Record the CPU of every ngspice run under root until SIGTERM, rewriting out each minute."""
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    written = time.monotonic()
    while not stop:
        for pid, start, cpu, folder in ngspice_processes():
            place = where(folder, root)
            if place:
                seen[(pid, start)] = (*place, cpu)
        if time.monotonic() - written > 60:
            dump(seen, out)
            written = time.monotonic()
        time.sleep(every)
    dump(seen, out)


def dump(seen, out):
    draft = Path(f"{out}.part")
    with open(draft, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["config", "bench", "point", "cpu_s"])
        for config, bench, point, cpu in seen.values():
            writer.writerow([config, bench, point, f"{cpu:.1f}"])
    os.replace(draft, out)


def report(path):
    """Sum of the sampled CPU by configuration, testbench and corner."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no ngspice run")
    totals = defaultdict(float)
    runs = defaultdict(int)
    for row in rows:
        key = (row["config"], row["bench"], row["point"])
        totals[key] += float(row["cpu_s"])
        runs[key] += 1
    print(f"{'configuration':<22} {'testbench':<20} {'corner':<16} {'runs':>5} {'cpu_s':>9}")
    for key in sorted(totals):
        print(f"{key[0]:<22} {key[1]:<20} {key[2]:<16} {runs[key]:>5} {totals[key]:>9.0f}")
    print(f"{'all':<22} {'':<20} {'':<16} {sum(runs.values()):>5} {sum(totals.values()):>9.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU of the ngspice runs of each signoff testbench")
    parser.add_argument("csv")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between samples")
    parser.add_argument("--report", action="store_true", help="print the sums of a finished record")
    parser.add_argument("--root", default=".", help="project whose runs are sampled")
    args = parser.parse_args(argv)
    if args.report:
        report(args.csv)
    else:
        sample(args.csv, args.every, Path(args.root).resolve())
    return 0


if __name__ == "__main__":
    sys.exit(main())
