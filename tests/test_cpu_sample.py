# ----------------------------------------------------------------------------
# test_cpu_sample.py    Testbench CPU record of the CI run
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools/cpu_sample.py"
spec = importlib.util.spec_from_file_location("cpu_sample", TOOL)
cpu_sample = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_sample)


def test_run_folder_names_its_testbench_and_sample():
    root = Path("/work/project")
    folder = "/work/project/build/signoff/clip_fll/spec/accuracy_10m/tt_sample_3/trim"
    assert cpu_sample.where(folder, root) == ("clip_fll", "accuracy_10m", "tt_sample_3")
    sim = "/work/project/build/signoff/clip_fll.sim.vco_tuning/spec/vco_tuning/slow"
    assert cpu_sample.where(sim, root) == ("clip_fll:vco_tuning", "vco_tuning", "slow")


def test_runs_of_another_project_are_not_counted():
    assert cpu_sample.where("/work/other/build/signoff/clip_fll/spec/lock/tt", Path("/work/project")) is None
    assert cpu_sample.where("/work/project/tests", Path("/work/project")) is None


def test_report_sums_each_testbench(tmp_path, capsys):
    record = tmp_path / "cpu.csv"
    seen = {(1, 10): ("clip_fll", "lock", "tt", 100.0), (2, 11): ("clip_fll", "lock", "tt", 50.5),
            (3, 12): ("clip_fll", "typ", "tt", 20.0)}
    cpu_sample.dump(seen, record)
    cpu_sample.report(record)
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[1:] == ["lock", "tt", "2", "150"] for line in lines)
    assert lines[-1].split() == ["all", "3", "170"]


def test_empty_record_fails(tmp_path):
    record = tmp_path / "cpu.csv"
    cpu_sample.dump({}, record)
    with pytest.raises(SystemExit):
        cpu_sample.report(record)
