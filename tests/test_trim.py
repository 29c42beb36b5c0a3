# ----------------------------------------------------------------------------
# test_trim.py    Trim search on a synthetic front end
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

import numpy as np

from clipfll import benches, design, meter, trim


def synthetic(scale, offset_f, counter):
    """f = k / C with the true C a scaled and offset copy of the nominal code capacitance."""
    def measure(coarse, fine):
        counter.append((coarse, fine))
        c_true = scale * trim.capacitance(coarse, fine) + offset_f
        c_nominal = scale * trim.capacitance(design.NOMINAL_COARSE, design.NOMINAL_FINE) + offset_f
        return 11.0e6 * c_nominal / c_true
    return measure


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.15, -20e-15), (0.85, 30e-15)])
def test_search_reaches_target_in_three_runs(scale, offset):
    calls = []
    best, steps = trim.search(synthetic(scale, offset, calls), 10e6)
    assert len(calls) <= trim.MAX_RUNS
    assert len(steps) == len(calls)
    assert trim.error_pct(best.frequency_hz, 10e6) < 0.05


def test_search_raises_frequency_with_less_capacitance():
    calls = []
    trim.search(synthetic(1.0, 0.0, calls), 12e6, runs=2)
    first, second = calls
    assert trim.capacitance(*second) < trim.capacitance(*first)


def test_best_step_is_closest_in_both_orders():
    frequencies = iter([10.03e6, 9.99e6, 10.02e6])
    best, _ = trim.search(lambda coarse, fine: next(frequencies), 10e6)
    assert best.frequency_hz == 9.99e6
    frequencies = iter([9.99e6, 10.03e6, 10.02e6])
    best, _ = trim.search(lambda coarse, fine: next(frequencies), 10e6)
    assert best.frequency_hz == 9.99e6


def test_search_stops_when_close():
    calls = []
    trim.search(lambda coarse, fine: calls.append(1) or 10.0001e6, 10e6)
    assert len(calls) == 1


@pytest.mark.parametrize("second, runs", [(10.0005e6, 2), (10.01e6, 3)])
def test_search_runs_until_half_a_fine_step(second, runs):
    frequencies = iter([10.4e6, second, 10.0001e6])
    calls = []
    trim.search(lambda coarse, fine: calls.append(1) or next(frequencies), 10e6, runs=3)
    assert len(calls) == runs


def test_first_code_searches_the_front_end(monkeypatch, tmp_path):
    # Balance 3.8% off the table's 1/C at the nominal code, as at slow
    def fake_balance(header, netlist, workdir, *, coarse, fine, **options):
        c_true = trim.capacitance(coarse, fine) * 1.038 + 2e-15
        return SimpleNamespace(frequency_hz=10e6 * trim.capacitance(26, 32) / c_true)

    monkeypatch.setattr(trim.frontend, "balance", fake_balance)
    code, balance_hz, slope = trim.first_code("10M", tmp_path, "header", "cells")
    assert code != (26, 32)
    assert abs(balance_hz / 10e6 - 1) < trim.GOOD_ENOUGH
    # 1/f against the table's C, as the fake drawn bank gives it
    assert slope == pytest.approx(1.038 / (10e6 * trim.capacitance(26, 32)), rel=1e-6)


def test_slope_from_the_balances_sets_the_first_prediction():
    # A fine bank 40% weaker than the table, and a loop 0.19% above its balance, as at fast
    def loop_hz(coarse, fine):
        c_true = trim.capacitance(54, 46) + 0.6 * (fine - 46) * design.C_FINE_F
        return 1.0019 * 10e6 * trim.capacitance(54, 46) / c_true

    balance = [trim.Step(54, 36, loop_hz(54, 36) / 1.0019), trim.Step(54, 46, loop_hz(54, 46) / 1.0019)]
    slope = trim.line_slope(*balance)
    calls = []
    best, _ = trim.search(lambda coarse, fine: calls.append(fine) or loop_hz(coarse, fine), 10e6,
                          first=(54, 46), slope=slope)
    assert len(calls) == 2
    assert trim.error_pct(best.frequency_hz, 10e6) < 100 * trim.GOOD_ENOUGH
    calls.clear()
    trim.search(lambda coarse, fine: calls.append(fine) or loop_hz(coarse, fine), 10e6, first=(54, 46))
    assert len(calls) == 3


def test_search_keeps_the_coarse_code_within_fine_reach():
    calls = []

    def measure(coarse, fine):
        calls.append((coarse, fine))
        # Irregular coarse steps, as drawn: every odd coarse code carries 4 fF more
        c_true = trim.capacitance(coarse, fine) + 4e-15 * (coarse % 2)
        return 10.05e6 * trim.capacitance(27, 38) / c_true

    best, steps = trim.search(measure, 10e6, first=(27, 38))
    assert all(coarse == 27 for coarse, _ in calls)
    assert calls[1][1] > 38
    assert trim.error_pct(best.frequency_hz, 10e6) < 0.05


def test_coarse_code_changes_when_the_fine_bank_runs_out():
    target = trim.capacitance(30, 32)
    assert trim.code_for(target, coarse=20)[0] != 20
    assert trim.code_for(trim.capacitance(20, 60), coarse=20) == (20, 60)


def test_dead_loop_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda coarse, fine: 0.0, 10e6)


def test_code_for_round_trip():
    for coarse, fine in [(0, 0), (32, 32), (63, 63), (10, 50)]:
        target = trim.capacitance(coarse, 32)
        found = trim.code_for(target)
        assert trim.capacitance(*found) == pytest.approx(target, abs=design.C_FINE_F)


def test_codes_clip_at_bank_ends():
    assert trim.code_for(1e-15) == (0, 0)
    assert trim.code_for(1e-9) == (63, 63)


def test_other_range_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--range", "5M"])
    assert stop.value.code == 2
    assert "invalid choice" in capsys.readouterr().err


@pytest.mark.parametrize("points", [
    [(1.62, 9.99e6), (1.8, 10.0e6), (1.98, 10.002e6)],
    [(1.62, 9.998e6), (1.8, 10.0e6), (1.98, 10.01e6)],
])
def test_worst_supply_slope_in_both_orders(points):
    slope = benches.worst_slope_pct_per_v(points)
    assert slope == pytest.approx(0.01e6 / 0.18 / 10e6 * 100, rel=1e-9)
    assert benches.worst_slope_pct_per_v(list(reversed(points))) == pytest.approx(slope)


def _edges(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_overshoot_both_directions(sign):
    before = np.full(20, 100e-9)
    response = 100e-9 + sign * 1e-9 * (1 - 1.3 * 0.5 ** np.arange(40) * np.cos(np.arange(40)))
    response[:2] = 100e-9 + sign * np.array([0.5e-9, 1.3e-9])
    level_before, level_after, overshoot, _ = benches.step_response(_edges(np.concatenate([before, response])),
                                                                    step_at=20 * 100e-9 - 1e-12)
    assert level_before == pytest.approx(100e-9)
    assert level_after == pytest.approx(100e-9 + sign * 1e-9, rel=1e-4)
    assert overshoot == pytest.approx(30.0, abs=0.5)


def test_step_response_needs_settled_start():
    before = 100e-9 * (1 + 1e-3 * np.arange(20))
    after = np.full(40, 101e-9)
    with pytest.raises(meter.MeterError, match="not settled"):
        benches.step_response(_edges(np.concatenate([before, after])), step_at=before.sum() - 1e-12)
