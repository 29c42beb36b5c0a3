# ----------------------------------------------------------------------------
# test_raw.py    Raw-file reading, whole and damaged
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from clipfll import meter, raw
from conftest import clock, write_binary_raw


def test_ngspice_raw_measures_10mhz(ngspice_raw):
    result = meter.measure_raw(ngspice_raw, "v(clk_out)", 1.8)
    assert result.frequency_hz == pytest.approx(10e6, rel=1e-5)


def test_synthetic_raw_round_trip(tmp_path):
    time, value = clock(10e-9 + 400e-9 * np.arange(60))
    path = tmp_path / "slow.raw"
    write_binary_raw(path, time, {"v(clk_out)": value})
    assert meter.measure_raw(path, "v(clk_out)", 1.8).frequency_hz == pytest.approx(2.5e6, rel=1e-6)


def test_truncated_raw_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 1000])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(cut, ["v(clk_out)"])


def test_garbled_header_fails(ngspice_raw, tmp_path):
    data = ngspice_raw.read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(data)
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.read(bad, ["v(clk_out)"])


def test_garbled_data_fails(tmp_path):
    time, value = clock(10e-9 + 100e-9 * np.arange(60))
    value[100] = np.nan
    path = tmp_path / "nan.raw"
    write_binary_raw(path, time, {"v(clk_out)": value})
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.read(path, ["v(clk_out)"])


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("this is not a waveform\n")
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        raw.read(path, ["v(clk_out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="missing"):
        raw.read(tmp_path / "absent.raw", ["v(clk_out)"])


def test_missing_signal_fails(ngspice_raw):
    with pytest.raises(raw.RawError, match="no signal"):
        raw.read(ngspice_raw, ["v(vctrl)"])


def test_meter_command_fails_on_truncated(ngspice_raw, tmp_path, capsys):
    data = ngspice_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    assert meter.main([str(cut), "--vdd", "1.8"]) == 1
    assert "truncated" in capsys.readouterr().err
