# ----------------------------------------------------------------------------
# test_frontend.py    Balance search on a synthetic front end
# ----------------------------------------------------------------------------

import io

import numpy as np
import pytest

from clipfll import frontend

VDD = 1.8
VR = 0.497 * VDD


def synthetic(tau, offset_v=0.0, calls=None):
    """ln(VIN/VRS) of an ideal front end, VIN = VDD exp(-Tv/tau) + offset, VRS = VR."""
    def residual(tv):
        if calls is not None:
            calls.append(tv)
        return np.log((VDD * np.exp(-tv / tau) + offset_v) / VR)
    return residual


def root(tau, offset_v=0.0):
    return -tau * np.log((VR - offset_v) / VDD)


# ----------------------------------------------------------------------------
# Secant search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau, offset", [(36e-9, 0.0), (29e-9, 2e-3), (46e-9, -3e-3)])
def test_secant_finds_known_balance(tau, offset):
    calls = []
    found = frontend.secant(synthetic(tau, offset, calls), 25e-9, 25.5e-9)
    assert found.tv_s == pytest.approx(root(tau, offset), rel=2e-5)
    assert found.iterations == len(calls) <= frontend.MAX_RUNS


def test_output_period_is_four_discharges():
    found = frontend.secant(synthetic(36e-9), 25e-9, 25.5e-9)
    result = frontend.outcome(found, 27.0, VDD, [])
    assert result.period_s == pytest.approx(4 * root(36e-9), rel=2e-5)
    assert result.frequency_hz == pytest.approx(1 / (4 * root(36e-9)), rel=2e-5)


def test_balance_moves_the_right_way():
    slow = frontend.secant(synthetic(45e-9), 25e-9, 26e-9).tv_s
    fast = frontend.secant(synthetic(30e-9), 25e-9, 26e-9).tv_s
    assert slow / fast == pytest.approx(1.5, rel=1e-4)
    assert slow > 25e-9 * 1.2 and fast < 25e-9


def test_secant_survives_a_far_start():
    found = frontend.secant(synthetic(36e-9), 5e-9, 6e-9)
    assert found.tv_s == pytest.approx(root(36e-9), rel=2e-5)


def test_flat_residual_fails():
    with pytest.raises(frontend.BalanceError, match="does not change"):
        frontend.secant(lambda tv: 0.01, 25e-9, 26e-9)


def test_search_without_a_root_fails_in_bounded_runs():
    calls = []
    with pytest.raises(frontend.BalanceError, match="no balance"):
        frontend.secant(lambda tv: calls.append(tv) or 1.0 + 1e-12 / tv, 25e-9, 26e-9)
    assert len(calls) == frontend.MAX_RUNS


def test_nan_residual_fails():
    with pytest.raises(frontend.BalanceError, match="not finite"):
        frontend.secant(lambda tv: float("nan"), 25e-9, 26e-9)


def test_equal_starts_fail():
    with pytest.raises(frontend.BalanceError, match="two distinct"):
        frontend.secant(synthetic(36e-9), 25e-9, 25e-9)


# ----------------------------------------------------------------------------
# Settling of VIN and VRS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.2, 0.7, -0.4])
def test_settled_value_of_a_geometric_sequence(ratio):
    samples = [0.9 + 0.05 * ratio ** k for k in range(6)]
    assert frontend.settled(samples) == pytest.approx(0.9, abs=1e-9)


def test_settled_value_from_both_sides():
    rising = [0.9 - 0.01 * 0.2 ** k for k in range(4)]
    falling = [0.9 + 0.01 * 0.2 ** k for k in range(4)]
    assert frontend.settled(rising) == pytest.approx(0.9, abs=1e-9)
    assert frontend.settled(falling) == pytest.approx(0.9, abs=1e-9)


def test_quiet_samples_keep_the_last():
    assert frontend.settled([0.9, 0.900003, 0.899998]) == 0.899998


def test_noise_without_a_ratio_is_averaged():
    assert frontend.settled([0.9, 0.90003, 0.89998]) == pytest.approx(0.900005, abs=1e-12)


def test_growing_samples_fail():
    with pytest.raises(frontend.BalanceError, match="not settling"):
        frontend.settled([0.9, 0.901, 0.903])


def test_too_few_samples_fail():
    with pytest.raises(frontend.BalanceError, match="three samples"):
        frontend.settled([0.9, 0.91])


# ----------------------------------------------------------------------------
# Drift figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cold, hot, worst", [(100.3e-9, 99.9e-9, 0.3), (100.1e-9, 99.6e-9, 0.4)])
def test_worst_shift_in_both_orders(cold, hot, worst):
    shifts, found = frontend.shifts_pct({-40.0: cold, 27.0: 100e-9, 125.0: hot})
    assert found == pytest.approx(worst, rel=1e-9)
    assert shifts[-40.0] == pytest.approx((cold / 100e-9 - 1) * 100)
    assert shifts[125.0] == pytest.approx((hot / 100e-9 - 1) * 100)
    reverse = {125.0: hot, 27.0: 100e-9, -40.0: cold}
    assert frontend.shifts_pct(reverse)[1] == pytest.approx(worst, rel=1e-9)


def test_shift_keeps_its_sign():
    shifts, worst = frontend.shifts_pct({-40.0: 99.7e-9, 27.0: 100e-9, 125.0: 100.1e-9})
    assert shifts[-40.0] == pytest.approx(-0.3)
    assert shifts[125.0] == pytest.approx(0.1)
    assert worst == pytest.approx(0.3)


def test_missing_room_temperature_fails():
    with pytest.raises(frontend.BalanceError, match="27 C"):
        frontend.shifts_pct({-40.0: 100e-9, 125.0: 100e-9})


def test_report_prints_period_and_frequency_consistently():
    results = {temp: frontend.Balance(period_s=4 * tv, frequency_hz=0.25 / tv, iterations=3, tv_s=tv,
                                      temp=temp, vdd=VDD, cpu_s=1.0)
               for temp, tv in [(-40.0, 25.05e-9), (27.0, 25e-9), (125.0, 24.98e-9)]}
    out = io.StringIO()
    frontend.report(results, out)
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    assert float(figures["period_27_ns"]) == pytest.approx(100.0)
    assert float(figures["shift_m40_pct"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["shift_125_pct"]) == pytest.approx(-0.08, abs=1e-4)
    assert float(figures["drift_pct"]) == pytest.approx(0.2, abs=1e-4)


def test_report_reads_scaled_tc1_against_the_nominal_reference():
    def point(temp, tv):
        return frontend.Balance(period_s=4 * tv, frequency_hz=0.25 / tv, iterations=3, tv_s=tv,
                                temp=temp, vdd=VDD, cpu_s=2.0)

    results = {temp: point(temp, tv) for temp, tv in [(-40.0, 25.01e-9), (27.0, 25e-9), (125.0, 25.05e-9)]}
    scaled = {0.85: {-40.0: point(-40.0, 25.04e-9), 125.0: point(125.0, 25.1e-9)},
              1.15: {-40.0: point(-40.0, 24.98e-9), 125.0: point(125.0, 25e-9)}}
    out = io.StringIO()
    frontend.report(results, out, scaled)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}
    assert figures["drift_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["period_tc1_0p85_m40_ns"] == pytest.approx(100.16)
    assert figures["shift_tc1_0p85_m40_pct"] == pytest.approx(0.16, abs=1e-4)
    assert figures["shift_tc1_0p85_125_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["drift_tc1_0p85_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["shift_tc1_1p15_m40_pct"] == pytest.approx(-0.08, abs=1e-4)
    assert figures["drift_tc1_1p15_pct"] == pytest.approx(0.08, abs=1e-4)
    assert "period_tc1_1p15_27_ns" not in figures
    assert figures["runs"] == 21
    assert figures["cpu_s"] == pytest.approx(14.0)


# ----------------------------------------------------------------------------
# Scaled tc1
# ----------------------------------------------------------------------------

def scaled_deck(tc1_scale):
    return frontend.deck(25e-9, "header.spice", "cells.spice", None, range_name="10M", coarse=32, fine=32,
                         vdd=VDD, temp=-40.0, starts={"vin": 1.1}, name="run", tc1_scale=tc1_scale)


def test_deck_overrides_tc1_scale_after_the_netlist():
    lines = scaled_deck(0.85).splitlines()
    assert lines.index(".param xhigh_tc1_scale = 0.85") == lines.index(".include cells.spice") + 1
    assert "xhigh_tc1_scale" not in scaled_deck(None)


def test_scaled_tc1_needs_the_restored_device(tmp_path):
    with pytest.raises(frontend.BalanceError, match="restored"):
        frontend.balance(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path / "run",
                         restore_tc=False, tc1_scale=1.15)
    with pytest.raises(frontend.BalanceError, match="restored"):
        frontend.spread(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path / "run", VDD,
                        restore_tc=False)


def test_model_without_tc1_scale_is_refused(tmp_path):
    model = tmp_path / "xhigh_po_tc.spice"
    model.write_text(".subckt xhigh_po_tc r0 r1 sub\n.ends xhigh_po_tc\n")
    with pytest.raises(frontend.BalanceError, match="xhigh_tc1_scale"):
        frontend.scalable_tc1(model)
    model.write_text(".param xhigh_tc1_scale = 1\n" + model.read_text())
    frontend.scalable_tc1(model)
    with pytest.raises(frontend.BalanceError, match="missing"):
        frontend.scalable_tc1(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_drift_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert frontend.main(["drift"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_garbled_supply_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "x.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert frontend.main(["drift"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fll_frontend\n.ends\n")
    with pytest.raises(frontend.BalanceError, match="header"):
        frontend.balance(tmp_path / "none.spice", netlist, tmp_path / "run")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 4\nNo. Points: 100\nVariables:\nBinary:\n" + bytes(64))
    with pytest.raises(frontend.raw.RawError, match="truncated"):
        frontend.read_probe(path, 25e-9)


def test_code_out_of_range_fails():
    with pytest.raises(frontend.BalanceError, match="outside"):
        frontend.bits(64)
