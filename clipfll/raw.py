# ----------------------------------------------------------------------------
# raw.py    Checked reading of ngspice raw files
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def _header(data):
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            return data[:at].decode("latin-1"), marker, at + len(marker)
    raise RawError("no Binary: or Values: section, so the file is not an ngspice raw file")


def check(path):
    """Return (variables, points) after checking that the data section is whole."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file missing")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: raw file empty")
    text, marker, start = _header(data)

    fields = {}
    for line in text.splitlines():
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a readable No. Variables or No. Points") from None
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex data, a transient was expected")
    if variables < 2 or points < 2:
        raise RawError(f"{path}: {variables} variables and {points} points is no waveform")

    if marker == b"Binary:\n":
        expected = variables * points * 8
        found = len(data) - start
        if found < expected:
            raise RawError(f"{path}: truncated, {found} of {expected} data bytes")
    else:
        numbers = re.findall(rb"[-+0-9.eE]+", data[start:])
        if len(numbers) < points * (variables + 1):
            raise RawError(f"{path}: truncated, {len(numbers)} of {points * (variables + 1)} values")
    return variables, points


def read(path, signals):
    """Return time and the named traces as float arrays, checked for sense."""
    from spicelib import RawRead

    check(path)
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawError(f"{path}: spicelib cannot read it ({error})") from None

    names = {name.lower(): name for name in raw.get_trace_names()}
    if "time" not in names:
        raise RawError(f"{path}: no time axis, a transient was expected")
    time = np.asarray(raw.get_trace(names["time"]).get_wave(), dtype=float)
    traces = {}
    for signal in signals:
        name = names.get(signal.lower())
        if name is None:
            raise RawError(f"{path}: no signal {signal} (has {', '.join(sorted(names))})")
        traces[signal] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)

    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time axis is not finite and rising")
    for signal, wave in traces.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: {signal} has non-finite or misshapen data")
    return time, traces
