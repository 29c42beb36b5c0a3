# ----------------------------------------------------------------------------
# test_benches.py    Loop gain fit, worst picks, run lengths and the flat-TC estimate
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from clipfll import benches, design, loop, meter, vco


def second_order(gain, early, start=1e-9, count=20):
    """Period errors of e(n+1) = e(n) - L (a e(n) + (1 - a) e(n-1)) after a step."""
    error = [start, start * (1 - early * gain)]
    for _ in range(count - 2):
        error.append((1 - early * gain) * error[-1] - (1 - early) * gain * error[-2])
    return np.array(error)


@pytest.mark.parametrize("gain, early", [(0.22, 0.0), (0.3, 0.4), (0.15, 0.8), (0.22, 1.0), (0.6, 0.1)])
def test_loop_gain_fit_recovers_known_loop(gain, early):
    level = 101e-9
    after = np.concatenate([[100e-9], level + second_order(gain, early)])
    fitted, share = benches.fitted_loop_gain(after, level)
    assert fitted == pytest.approx(gain, rel=1e-6)
    assert share == pytest.approx(early, abs=1e-9)


def test_loop_gain_fit_ignores_the_step_period():
    level = 101e-9
    after = np.concatenate([[50e-9], level + second_order(0.25, 0.2)])
    assert benches.fitted_loop_gain(after, level)[0] == pytest.approx(0.25, rel=1e-6)


def test_loop_gain_fit_refuses_a_growing_error():
    level = 100e-9
    after = level + 1e-12 * 1.5 ** np.arange(14)
    with pytest.raises(meter.MeterError):
        benches.fitted_loop_gain(after, level)
    after = level - 1e-12 * 1.5 ** np.arange(14)
    with pytest.raises(meter.MeterError):
        benches.fitted_loop_gain(after, level)


def test_loop_gain_fit_needs_periods():
    with pytest.raises(meter.MeterError, match="too few"):
        benches.fitted_loop_gain(np.full(4, 100e-9), 100e-9)


@pytest.mark.parametrize("errors", [[-0.37, 0.02, 0.38], [0.38, 0.02, -0.37], [-0.9, 0.1, 0.5]])
def test_worst_error_in_both_orders(errors):
    worst = max(abs(error) for error in errors)
    assert benches.worst_error_pct(errors) == worst
    assert benches.worst_error_pct(list(reversed(errors))) == worst


def test_worst_error_of_nothing_fails():
    with pytest.raises(ValueError):
        benches.worst_error_pct([])


def test_run_length_follows_the_step():
    lengths = [loop.run_periods(step) for step in (0.0, 1e-3, 1e-2, 0.1)]
    assert lengths == sorted(lengths)
    assert lengths[0] == meter.SETTLE_SPAN * meter.SETTLE_PROBES + meter.WINDOW + design.RUN_MARGIN_PERIODS
    assert loop.run_periods(-1e-2) == loop.run_periods(1e-2)
    assert loop.run_periods(1e-2, window=40) == loop.run_periods(1e-2) + 8


def test_run_length_follows_the_bound():
    # From a start 0.6% off at a decay of 0.88, 27 periods at 1e-4 and the 18-period floor at 5e-4
    assert loop.run_periods(0.006) == 27 + meter.WINDOW + design.RUN_MARGIN_PERIODS
    assert loop.run_periods(0.006, bound=5e-4) == 18 + meter.WINDOW + design.RUN_MARGIN_PERIODS
    bounds = (1e-4, 1.5e-4, 5e-4, 2.5e-3)
    lengths = [loop.run_periods(0.02, bound=bound) for bound in bounds]
    assert lengths == sorted(lengths, reverse=True)


@pytest.mark.parametrize("solver, line", [("klu", True), ("sparse", False)])
def test_deck_names_its_solver(solver, line):
    run = loop.Run(vctrl=0.8, periods=20, solver=solver)
    text = loop.deck(run, "header.spice", "cells.spice")
    assert (".option klu" in text.splitlines()) is line


def test_deck_refuses_an_unknown_solver():
    with pytest.raises(loop.LoopError, match="solver"):
        loop.deck(loop.Run(vctrl=0.8, periods=20, solver="gmres"), "header.spice", "cells.spice")


def test_chained_run_keeps_the_trim_bound_and_solver():
    trimmed = SimpleNamespace(frequency_hz=10e6, run=loop.Run(vctrl=0.8, periods=54, range_name="10M",
                                                              bound=5e-4, solver="klu"))
    best = SimpleNamespace(coarse=30, fine=20)
    starter = SimpleNamespace(start=lambda vdd, temp, f: 0.7, vin=lambda vdd, temp: 1.1)
    run = benches.chained(trimmed, best, starter, 1.62, -40.0, "cold")
    assert (run.bound, run.solver) == (5e-4, "klu")
    assert run.periods == loop.run_periods(design.START_ERROR, bound=5e-4)


def test_tuning_line_through_two_points():
    # f = 40 MHz exp(-3 (v - 0.8)), so 10 MHz sits ln(4)/3 above 0.8 V
    freqs = [40e6 * np.exp(-3 * (v - 0.8)) for v in (0.8, 0.84)]
    assert vco.through((0.8, 0.84), freqs, 10e6) == pytest.approx(0.8 + np.log(4) / 3)
    assert vco.through((0.84, 0.8), freqs[::-1], 10e6) == pytest.approx(0.8 + np.log(4) / 3)


def test_tuning_line_needs_two_frequencies():
    with pytest.raises(vco.VcoError):
        vco.through((0.8, 0.84), [40e6, 40e6], 10e6)
    with pytest.raises(vco.VcoError):
        vco.through((0.8, 0.84), [np.nan, 40e6], 10e6)


def test_supply_source_is_dc_or_a_ripple_pulse():
    assert loop.supply_source(loop.Run(vctrl=0.8, periods=60)) == ["Vsupply supply_pin 0 {vsupply}"]
    rippled = loop.supply_source(loop.Run(vctrl=0.8, periods=60, ripple_pp=0.1))
    assert rippled[2].startswith("Vsupply supply_pin 0 pulse(")
    assert "Vsupply" in loop.deck(loop.Run(vctrl=0.8, periods=60), "header.spice", "cells.spice")


def test_stepped_supply_holds_each_level_until_its_step():
    run = loop.Run(vctrl=0.8, periods=60, vdd=1.62, supply_steps=((6e-6, 1.8), (12e-6, 1.98)))
    (line,) = loop.supply_source(run)
    assert line == ("Vsupply supply_pin 0 pwl(0 {vsupply} 6e-06 {vsupply} 6.1e-06 1.8 "
                    "1.2e-05 1.8 1.21e-05 1.98)")
    with pytest.raises(loop.LoopError, match="either"):
        loop.supply_source(loop.Run(vctrl=0.8, periods=60, ripple_pp=0.1, supply_steps=((6e-6, 1.8),)))


def test_lsb_register_only_on_even_codes():
    run = loop.Run(vctrl=0.8, periods=60, coarse=27, lsb_toggle_at=4e-6)
    with pytest.raises(loop.LoopError, match="even"):
        loop.lsb_driver(run)
    static = loop.lsb_driver(loop.Run(vctrl=0.8, periods=60))
    assert static[0].startswith("Etc0 tc0_source 0 supply_pin") and static[1].startswith("Rtc0 tc0_source tc0")
    assert any("dfrtn" in line for line in loop.lsb_driver(loop.Run(vctrl=0.8, periods=60,
                                                                      lsb_toggle_at=4e-6)))


def test_flat_tc_estimate_carries_the_error_over(monkeypatch, capsys):
    shifts = {True: {-40.0: 0.25, 125.0: -0.13}, False: {-40.0: -2.24, 125.0: 4.71}}

    def fake_drift(header, netlist, workdir, vdd, *, restore_tc=True, **options):
        periods = {27.0: 100e-9}
        periods.update({temp: 100e-9 * (1 + shift / 100) for temp, shift in shifts[restore_tc].items()})
        return {temp: SimpleNamespace(period_s=period) for temp, period in periods.items()}

    monkeypatch.setattr(benches.frontend, "drift", fake_drift)
    benches.flat_tc_estimate("10M", 1.8, {-40.0: -0.4, 27.0: 0.1, 125.0: 0.7}, None, None, "unused")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = (0.996 * 1.0025 / 0.9776 - 1) * 100
    assert float(figures["flat_tc_estimated_signed_err_m40c_pct"]) == pytest.approx(expected, abs=1e-4)
    assert float(figures["flat_tc_estimated_signed_err_27c_pct"]) == pytest.approx(0.1, abs=1e-4)
    assert float(figures["flat_tc_estimated_err_pct"]) == pytest.approx(
        abs((1.007 * 0.9987 / 1.0471 - 1) * 100), abs=1e-4)
