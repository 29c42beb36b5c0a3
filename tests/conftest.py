# ----------------------------------------------------------------------------
# conftest.py    Shared waveforms for the measurement tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def clock(edges, vdd=1.8, edge=0.2e-9, points_per_edge=4):
    """Piecewise-linear clock with rising edges at the given times and 50% duty."""
    time, value = [0.0], [0.0]
    for start, stop in zip(edges[:-1], edges[1:]):
        fall = start + (stop - start) / 2
        for at, low, high in ((start, 0.0, vdd), (fall, vdd, 0.0)):
            for k in range(points_per_edge + 1):
                time.append(at + edge * k / points_per_edge)
                value.append(low + (high - low) * k / points_per_edge)
    return np.array(time), np.array(value)


def write_binary_raw(path, time, traces):
    names = ["time"] + list(traces)
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{n}\t{name}\t{'time' if n == 0 else 'voltage'}" for n, name in enumerate(names)]
    data = np.column_stack([time] + [traces[name] for name in traces]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


@pytest.fixture(scope="session")
def ngspice_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "pulse_10mhz.sp", folder)
    subprocess.run(["ngspice", "-b", "pulse_10mhz.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder / "pulse_10mhz.raw"
