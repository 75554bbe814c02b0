# ==============================================================================
# test_linearity.py  Two-tone IIP3 extraction
# ==============================================================================
import math

import numpy as np
import pytest

from gopiq import linearity
from gopiq.rf_waveforms import emf_for_dbm

LOW_DBM = -28.0
HIGH_DBM = -25.0
GAIN_DBM = -40.0
WINDOWS = {"low": (0.8e-6, 1.8e-6), "high": (2.2e-6, 3.2e-6), "gain": (3.6e-6, 4.6e-6)}


def settings_text(skip=None):
    emf = {"low": emf_for_dbm(LOW_DBM), "high": emf_for_dbm(HIGH_DBM), "gain": emf_for_dbm(GAIN_DBM)}
    lines = ["im3_hz 1e6"]
    for segment, (start, stop) in WINDOWS.items():
        lines += [f"{segment}_emf_v {emf[segment]:.9e}", f"{segment}_start_s {start:.9e}",
                  f"{segment}_stop_s {stop:.9e}"]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"


def output_wave(time, iip3, gain, order=3.0):
    """IF output of a path with this IIP3 (dBm) and in-band gain (V/V)."""
    wave = np.zeros_like(time)
    for segment, level in (("low", LOW_DBM), ("high", HIGH_DBM)):
        start = WINDOWS[segment][0] - 0.3e-6
        inside = (time >= start) & (time < WINDOWS[segment][1] + 0.1e-6)
        # input-referred IM3 of a path of this order: order * P - (order - 1) * IIP3
        im3_dbm = order * level - (order - 1.0) * iip3
        im3 = emf_for_dbm(im3_dbm) / 2.0 * gain
        blockers = 0.1 * (np.cos(2 * math.pi * 10e6 * time) + np.sin(2 * math.pi * 19e6 * time))
        wave += np.where(inside, im3 * np.cos(2 * math.pi * 1e6 * time + 0.3) + blockers, 0.0)
    gain_inside = time >= WINDOWS["gain"][0] - 0.3e-6
    wave += np.where(gain_inside, emf_for_dbm(GAIN_DBM) / 2.0 * gain
                     * np.sin(2 * math.pi * 1e6 * time), 0.0)
    return wave + 0.002


def write_case(directory, i_iip3, q_iip3, gain=35.0, order=3.0, settings=None):
    time = np.linspace(0, 4.6e-6, 92001)
    i = output_wave(time, i_iip3, gain, order)
    q = output_wave(time, q_iip3, 0.9 * gain, order)
    rows = ["time out_i out_q"] + [f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, i, q)]
    (directory / "linearity_waves.txt").write_text("\n".join(rows) + "\n")
    (directory / "linearity_settings.txt").write_text(settings or settings_text())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_iip3_formula():
    # tones at -25 dBm, IM3 referred to the input at -95 dBm: IIP3 = +10 dBm
    assert linearity.iip3_dbm(-25.0, -95.0) == pytest.approx(10.0)


def test_known_path(tmp_path):
    write_case(tmp_path, 10.0, 10.0)
    figures = linearity.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["iip3_i_low_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(35.0), abs=0.01)


def test_gain_does_not_move_iip3(tmp_path):
    write_case(tmp_path, 4.0, 4.0, gain=70.0)
    assert linearity.measure(tmp_path)["iip3_dbm"] == pytest.approx(4.0, abs=0.05)


def test_floor_shows_in_slope(tmp_path):
    # IM3 that only follows the tones, as a leak would, has slope 1
    write_case(tmp_path, 10.0, 10.0, order=1.0)
    figures = linearity.measure(tmp_path)
    assert figures["im3_slope"] == pytest.approx(1.0, abs=0.01)
    with pytest.raises(ValueError):
        linearity.check_slopes(figures)


def test_slope_check_passes_third_order(tmp_path):
    write_case(tmp_path, 10.0, 3.0)
    linearity.check_slopes(linearity.measure(tmp_path))


def test_main_withholds_iip3_on_a_floor(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, 10.0, 10.0, order=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        linearity.main()
    printed = capsys.readouterr().out
    assert "im3_slope = " in printed
    assert "iip3_dbm" not in printed


# ------------------------------------------------------------------------------
# Worst path, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("i_iip3, q_iip3", [(12.0, 6.0), (6.0, 12.0)])
def test_lower_path_is_reported(tmp_path, i_iip3, q_iip3):
    write_case(tmp_path, i_iip3, q_iip3)
    figures = linearity.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(6.0, abs=0.05)
    assert figures["iip3_i_high_dbm"] == pytest.approx(i_iip3, abs=0.05)
    assert figures["iip3_q_high_dbm"] == pytest.approx(q_iip3, abs=0.05)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_waves_fail(tmp_path):
    (tmp_path / "linearity_settings.txt").write_text(settings_text())
    with pytest.raises(FileNotFoundError):
        linearity.measure(tmp_path)


def test_missing_setting_fails(tmp_path):
    write_case(tmp_path, 10.0, 10.0, settings=settings_text(skip="gain_emf_v"))
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_garbled_setting_fails(tmp_path):
    write_case(tmp_path, 10.0, 10.0, settings=settings_text().replace("im3_hz 1e6", "im3_hz one"))
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_no_im3_fails(tmp_path):
    time = np.linspace(0, 4.6e-6, 46001)
    rows = ["time out_i out_q"] + [f"{t:.9e} 0 0" for t in time]
    (tmp_path / "linearity_waves.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "linearity_settings.txt").write_text(settings_text())
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_levels_in_wrong_order_fail():
    with pytest.raises(ValueError):
        linearity.slope(-25.0, -28.0, -80.0, -89.0)
