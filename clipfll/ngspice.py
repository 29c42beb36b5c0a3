# ----------------------------------------------------------------------------
# ngspice.py    One batch ngspice run with its log and CPU time
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


def run(deck_text, workdir, name):
    """Write name.sp in workdir, run it in batch mode and return the raw file's path and the CPU seconds."""
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    raw_path = workdir / f"{name}.raw"
    deck_path.write_text(deck_text)
    if raw_path.exists():
        raw_path.unlink()

    # Reap the child here for its own CPU time, which threads running side by side would mix
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                 stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*Error", text, re.M | re.I) or "aborted" in text:
        raise NgspiceError(f"ngspice failed on {deck_path} (exit {code}); see {log_path}")
    return raw_path, usage.ru_utime + usage.ru_stime
