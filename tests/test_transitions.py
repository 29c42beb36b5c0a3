# ----------------------------------------------------------------------------
# test_transitions.py    Range changes and EN falls on synthetic edges
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from clipfll import transitions
from conftest import write_binary_raw

VDD = 1.8
EDGE = 0.2e-9


def square(marks, end, vdd=VDD, start_high=False):
    """Waveform through (time, high) marks with linear edges, sampled at each corner."""
    time, value = [0.0], [vdd if start_high else 0.0]
    for at, high in marks:
        time += [at, at + EDGE]
        value += [value[-1], vdd if high else 0.0]
    time.append(end)
    value.append(value[-1])
    return np.array(time), np.array(value)


def clock_marks(rises, high_times):
    marks = []
    for rise, high in zip(rises, high_times):
        marks += [(rise, True), (rise + high, False)]
    return marks


def edges_from(rises, high_times):
    rises = np.asarray(rises, dtype=float)
    return transitions.Edges(rises + EDGE / 2, rises + np.asarray(high_times) + EDGE / 2)


def range_rises(old=100e-9, new=400e-9, error=-0.02, decay=0.5, before=20, after=30):
    """Rising edges of a change from old to new: one transitional period, then a decaying error."""
    periods = [old] * before + [(old + new) / 2] + list(new * (1 + error * decay ** np.arange(after)))
    return 1e-6 + np.concatenate([[0], np.cumsum(periods)]), before


# ----------------------------------------------------------------------------
# Range changes
# ----------------------------------------------------------------------------

def test_range_step_known_answer():
    rises, index = range_rises()
    at = rises[index - 3] + 10e-9
    switched = rises[index] + 100e-9
    step = transitions.range_step(rises, at, switched, rises[-1] + 1e-9, "to_2m5_clk_low")
    assert step.transitional_s == pytest.approx(250e-9)
    assert step.settled_s == pytest.approx(400e-9, rel=1e-6)
    assert step.peak_error == pytest.approx(-0.02, rel=1e-3)
    # Errors of 2%, 1%, 0.5%, 0.25%: the period from the third new edge on stays within 0.5%
    assert step.within_s == pytest.approx(rises[index + 3] - at)


@pytest.mark.parametrize("errors, worst", [((0.01, -0.03), -0.03), ((-0.03, 0.01), -0.03),
                                           ((0.03, -0.01), 0.03), ((-0.01, 0.03), 0.03)])
def test_peak_error_takes_the_larger_magnitude_in_either_order(errors, worst):
    periods = 400e-9 * (1 + np.array(errors + (0.0,) * 16))
    assert transitions.peak_error(periods, 400e-9) == pytest.approx(worst)


def test_settled_drift_is_signed_against_the_span_before():
    periods = np.concatenate([np.full(8, 401e-9), np.full(8, 400e-9)])
    settled, drift = transitions.settled_period(periods)
    assert settled == pytest.approx(400e-9)
    assert drift == pytest.approx(-1 / 400)


def test_range_step_refuses_a_short_segment():
    rises, index = range_rises(after=10)
    with pytest.raises(transitions.TransitionError, match="periods after the change"):
        transitions.range_step(rises, rises[index - 1], rises[index] + 1e-9, rises[-1] + 1e-9, "short")


def test_range_step_refuses_a_switch_outside_its_segment():
    rises, index = range_rises()
    with pytest.raises(transitions.TransitionError, match="outside"):
        transitions.range_step(rises, rises[index], rises[index] - 1e-9, rises[-1], "late")


def test_range_step_refuses_a_period_that_never_settles():
    rises, index = range_rises(error=0.02, decay=1.0)
    periods = np.diff(rises)
    periods[-1] *= 1.02
    rises = rises[0] + np.concatenate([[0], np.cumsum(periods)])
    with pytest.raises(transitions.TransitionError, match="never stays within"):
        transitions.range_step(rises, rises[index - 1], rises[index] + 1e-9, rises[-1] + 1e-9, "wander")


def test_vctrl_moves_known_answer():
    rises, index = range_rises()
    switched = rises[index] + 100e-9
    step = transitions.range_step(rises, rises[index - 3], switched, rises[-1] + 1e-9, "to_2m5_clk_low")
    time = np.array([0.0, switched, switched + 5e-9, step.settled_from_s, rises[-1]])
    vctrl = np.array([0.800, 0.800, 0.814, 0.806, 0.806])
    jump, to_settled = transitions.vctrl_moves(time, vctrl, step)
    assert jump == pytest.approx(0.014 - 0.008 * 25e-9 / (step.settled_from_s - switched - 5e-9))
    assert to_settled == pytest.approx(0.006)


# ----------------------------------------------------------------------------
# EN falls
# ----------------------------------------------------------------------------

def stopped_clock(count=12, period=100e-9, high=50e-9, cut=None):
    """A locked clock that stops low after its last cycle; cut shortens the last (high, low) phases."""
    rises = 1e-6 + period * np.arange(count)
    highs = np.full(count, high)
    if cut is not None:
        highs[-1] = cut[0]
        rises[-1] = rises[-2] + highs[-2] + cut[1]
    return rises, highs


def test_enable_fall_known_answer():
    rises, highs = stopped_clock()
    clock = edges_from(rises, highs)
    at = rises[-1] + 10e-9
    stopped = rises[-1] + 50e-9 + EDGE / 2
    drop = transitions.enable_fall(clock, at, [stopped + 25e-9], stopped + 1e-6)
    assert drop.locked_high_s == pytest.approx(50e-9)
    assert drop.locked_low_s == pytest.approx(50e-9)
    assert drop.shortest_high_s == pytest.approx(50e-9)
    assert drop.shortest_low_s == pytest.approx(50e-9)
    assert drop.offset_s == pytest.approx(10e-9 - EDGE / 2)
    assert drop.stop_s == pytest.approx(40e-9 + EDGE / 2)
    assert drop.clamp_after_stop_s == pytest.approx(25e-9)


@pytest.mark.parametrize("cut, high, low", [((2e-9, 50e-9), 2e-9, 50e-9), ((50e-9, 3e-9), 50e-9, 3e-9)])
def test_enable_fall_finds_a_runt_high_or_low(cut, high, low):
    rises, highs = stopped_clock(cut=cut)
    clock = edges_from(rises, highs)
    at = rises[-1] - 1e-9
    drop = transitions.enable_fall(clock, at, [rises[-1] + 60e-9], rises[-1] + 1e-6)
    assert drop.shortest_high_s == pytest.approx(high)
    assert drop.shortest_low_s == pytest.approx(low)


def test_enable_fall_refuses_a_clock_that_runs_on():
    rises, highs = stopped_clock()
    clock = transitions.Edges(rises, rises[:-1] + highs[:-1])
    with pytest.raises(transitions.TransitionError, match="did not stop low"):
        transitions.enable_fall(clock, rises[-1] - 10e-9, [rises[-1]], rises[-1] + 1e-6)


def test_enable_fall_refuses_a_run_that_ends_with_the_stop():
    rises, highs = stopped_clock()
    clock = edges_from(rises, highs)
    with pytest.raises(transitions.TransitionError, match="run ends"):
        transitions.enable_fall(clock, rises[-1] + 5e-9, [rises[-1] + 60e-9], rises[-1] + 60e-9)


def test_enable_fall_refuses_a_missing_clamp():
    rises, highs = stopped_clock()
    clock = edges_from(rises, highs)
    with pytest.raises(transitions.TransitionError, match="clamp"):
        transitions.enable_fall(clock, rises[-1] + 5e-9, [], rises[-1] + 1e-6)


def test_two_rising_edges_in_a_row_are_refused():
    clock = transitions.Edges(np.array([1e-6, 1.1e-6, 1.2e-6]), np.array([1.05e-6, 1.25e-6]))
    with pytest.raises(transitions.TransitionError, match="two rising edges"):
        transitions.phase_times(clock)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def bench_run(path, with_change=True):
    """A run with one change to the 2.5 MHz range and one EN fall, written as an ngspice raw file."""
    old, new, before, after = 100e-9, 400e-9, 12, 20
    periods = [old] * before + [(old + new) / 2] + [new] * after
    rises = 1e-6 + np.concatenate([[0], np.cumsum(periods)])
    highs = np.array(periods + [periods[-1]]) / 2
    highs[before] = old / 2
    end = rises[-1] + highs[-1] + 2e-6
    at_change = rises[before - 2] + 60e-9
    switched = rises[before] + old / 2
    at_fall = rises[-1] + 20e-9

    clock_time, clock = square(clock_marks(rises, highs), end)
    grid = np.union1d(clock_time, np.linspace(0, end, 2001))
    traces = {"v(clk_out)": np.interp(grid, clock_time, clock)}
    signals = {"v(range)": [(at_change, True)] if with_change else [],
               "v(xdut.range_held)": [(switched, True)] if with_change else [],
               "v(en)": [(0.3e-9, True), (at_fall, False)],
               "v(xdut.clamp)": [(rises[-1] + highs[-1] + 30e-9, True)],
               "v(xdut.vctrl)": []}
    for name, marks in signals.items():
        time, value = square(marks, end)
        traces[name] = np.interp(grid, time, value)
    write_binary_raw(path, grid, traces)
    return at_change, at_fall


def test_main_reports_both_runs(tmp_path, monkeypatch, capsys):
    bench_run(tmp_path / "transitions_range.raw")
    bench_run(tmp_path / "transitions_enable.raw", with_change=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert transitions.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["to_2m5_clk_low_transitional_ns"]) == pytest.approx(250, abs=0.01)
    assert float(figures["to_2m5_clk_low_peak_err_pct"]) == pytest.approx(0, abs=1e-3)
    assert float(figures["en_fall_1_high_ratio"]) == pytest.approx(1, abs=1e-3)
    assert float(figures["en_fall_2_low_ratio"]) == pytest.approx(1, abs=1e-3)
    assert "en_fall_3_at_us" not in figures


def test_main_fails_on_a_missing_raw_file(tmp_path, monkeypatch, capsys):
    bench_run(tmp_path / "transitions_range.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transitions.main([]) == 1
    assert "raw file missing" in capsys.readouterr().err


def test_main_fails_on_a_truncated_raw_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "transitions_range.raw"
    bench_run(path)
    path.write_bytes(path.read_bytes()[:-800])
    bench_run(tmp_path / "transitions_enable.raw", with_change=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transitions.main([]) == 1
    assert "truncated" in capsys.readouterr().err


def test_main_fails_on_a_missing_signal(tmp_path, monkeypatch, capsys):
    grid = np.linspace(0, 1e-6, 11)
    write_binary_raw(tmp_path / "transitions_range.raw", grid, {"v(clk_out)": np.zeros(11)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transitions.main([]) == 1
    assert "no signal v(range)" in capsys.readouterr().err


def test_main_fails_without_any_change(tmp_path, monkeypatch, capsys):
    bench_run(tmp_path / "transitions_range.raw", with_change=False)
    bench_run(tmp_path / "transitions_enable.raw", with_change=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transitions.main([]) == 1
    assert "no RANGE change" in capsys.readouterr().err
