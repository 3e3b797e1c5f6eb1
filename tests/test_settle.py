"""Short tests of scripts/settle.py (settling time and peak excursion of a record)."""
import numpy as np
import pytest

import settle


def exp_rise(t, v0, vf, tau, t0):
    return np.where(t < t0, v0, vf + (v0 - vf) * np.exp(-(t - t0) / tau))


def test_known_answer_rising():
    # 0 -> 7.2 V with tau 100 us from t0 = 50 us: enters 7.2 - 3% at t0 + tau*ln(1/0.03)
    t = np.linspace(0, 1e-3, 200001)
    y = exp_rise(t, 0.0, 7.2, 100e-6, 50e-6)
    ts = settle.settle_time(t, y, 7.2, 0.03 * 7.2, 50e-6)
    assert ts == pytest.approx(100e-6 * np.log(1 / 0.03), rel=1e-3)


def test_known_answer_falling_and_sign():
    # 7.2 -> 0.9 V: enters 0.9 + 57 mV from above; a swapped sign (rising test) would differ
    t = np.linspace(0, 400e-6, 400001)
    y = exp_rise(t, 7.2, 0.9, 20e-6, 100e-6)
    half = 0.03 * 0.9 + 0.030
    ts = settle.settle_time(t, y, 0.9, half, 100e-6)
    assert ts == pytest.approx(20e-6 * np.log(6.3 / half), rel=1e-3)
    assert settle.peak_excursion(t, y, 0.9, 100e-6) == 0.0


def test_last_entry_counts_not_first():
    # enters the band, leaves it (a dip), enters again: the second entry is the settling time
    t = np.array([0, 1, 2, 3, 4, 5, 6.0]) * 1e-6
    y = np.array([0, 7.2, 7.2, 6.0, 7.2, 7.2, 7.2])
    ts = settle.settle_time(t, y, 7.2, 0.216, 0.0)
    assert 3e-6 < ts < 4e-6


def test_peak_overshoot_both_directions():
    t = np.linspace(0, 1, 101)
    up = np.where(t < 0.5, 2.0 * t / 0.5, 2.0) + np.where(np.abs(t - 0.5) < 0.05, 0.1, 0)
    assert settle.peak_excursion(t, up, 2.0, 0.0) == pytest.approx(0.1, abs=1e-9)
    down = 4.0 - up
    assert settle.peak_excursion(t, down, 2.0, 0.0) == pytest.approx(0.1, abs=1e-9)


def test_not_settled_fails():
    t = np.linspace(0, 1e-3, 1001)
    y = exp_rise(t, 0.0, 6.5, 100e-6, 0)        # heads for 6.5 V, never within 3 % of 7.2 V
    with pytest.raises(ValueError, match="not settled"):
        settle.settle_time(t, y, 7.2, 0.216, 0.0)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        settle.read_record(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-6 abc\n")
    with pytest.raises(ValueError, match="not a number"):
        settle.read_record(str(bad))
    cols = tmp_path / "cols.txt"
    cols.write_text("0 0 0\n")
    with pytest.raises(ValueError, match="two columns"):
        settle.read_record(str(cols))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 1e-3, 100001)
    y = exp_rise(t, 0.0, 7.2, 100e-6, 50e-6)
    np.savetxt(tmp_path / "vdc.txt", np.c_[t, y])
    (tmp_path / "run.sp").write_text("* deck\n.tran 20n 1m 0 1u\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main(["--target", "7.2", "--pct", "3", "--t0", "50e-6", "--peak-name", "peak_mv"])
    out = capsys.readouterr().out
    assert "t_settle_us = 350.6" in out
    assert "peak_mv = 0.00" in out


def test_cut_short_record_fails(tmp_path, monkeypatch):
    t = np.linspace(0, 0.8e-3, 8001)
    y = exp_rise(t, 0.0, 7.2, 100e-6, 50e-6)
    np.savetxt(tmp_path / "vdc.txt", np.c_[t, y])
    (tmp_path / "run.sp").write_text("* deck\n.tran 20n 1m 0 1u\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="before the run's stop time"):
        settle.main(["--target", "7.2", "--pct", "3", "--t0", "50e-6"])


def test_missing_deck_fails(tmp_path, monkeypatch):
    t = np.linspace(0, 1e-3, 1001)
    np.savetxt(tmp_path / "vdc.txt", np.c_[t, exp_rise(t, 0.0, 7.2, 100e-6, 50e-6)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="missing deck"):
        settle.main(["--target", "7.2", "--pct", "3", "--t0", "50e-6"])
