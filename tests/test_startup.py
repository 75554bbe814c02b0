# ==============================================================================
# test_startup.py  Calibration-port gain of the calibration bench
# ==============================================================================
import cmath
import math

import numpy as np
import pytest

from gopiq import startup
from gopiq.model import TONE_HZ

EMF = startup.CAL_EMF_V


def amplitude_for(gain_db):
    """Output amplitude of a receiver with this gain over EMF/2."""
    return EMF / 2 * 10 ** (gain_db / 20)


def test_known_gain_and_a_factor_of_two():
    a = amplitude_for(29.0) * cmath.exp(0.4j)
    b = amplitude_for(29.0) * cmath.exp(2.0j)
    gains = startup.cal_port_gains(a, b)
    assert gains["gain_cal_i_db"] == pytest.approx(29.0, abs=1e-9)
    assert gains["gain_cal_q_db"] == pytest.approx(29.0, abs=1e-9)
    # the available voltage is EMF/2: against the EMF itself it would read 6 dB low
    assert startup.cal_port_gains(2 * a, 2 * b)["gain_cal_db"] == pytest.approx(35.02, abs=0.01)


@pytest.mark.parametrize("low", ["i", "q"])
def test_lower_output_in_both_orders(low):
    a = amplitude_for(26.0 if low == "i" else 28.0)
    b = 1j * amplitude_for(26.0 if low == "q" else 28.0)
    gains = startup.cal_port_gains(a, b)
    assert gains["gain_cal_db"] == pytest.approx(26.0, abs=1e-9)
    assert gains[f"gain_cal_{low}_db"] == pytest.approx(26.0, abs=1e-9)


def test_silent_output_fails():
    with pytest.raises(ValueError):
        startup.cal_port_gains(0j, amplitude_for(29.0))


def write_waves(folder, amplitude_i, amplitude_q, stop=1.5e-6):
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    omega = 2 * math.pi * TONE_HZ
    i = amplitude_i * np.cos(omega * time)
    q = amplitude_q * np.sin(omega * time)
    columns = [time, 0.5 + i / 2, time, 0.5 - i / 2, time, 0.5 + q / 2, time, 0.5 - q / 2]
    np.savetxt(folder / "receiver_waves.txt", np.column_stack(columns))


def test_gains_from_a_receiver_run(tmp_path):
    folder = tmp_path / "receiver_40_41"
    folder.mkdir()
    write_waves(folder, amplitude_for(29.0), amplitude_for(28.5))
    a, b = startup.receiver_phasors(str(tmp_path), "h", "n", 40, 41, run=False)
    gains = startup.cal_port_gains(a, b)
    assert gains["gain_cal_i_db"] == pytest.approx(29.0, abs=0.01)
    assert gains["gain_cal_q_db"] == pytest.approx(28.5, abs=0.01)
    assert gains["gain_cal_db"] == pytest.approx(28.5, abs=0.01)


def test_a_receiver_run_too_short_fails(tmp_path):
    folder = tmp_path / "receiver_40_41"
    folder.mkdir()
    write_waves(folder, amplitude_for(29.0), amplitude_for(29.0), stop=1.2e-6)
    with pytest.raises(ValueError):
        startup.receiver_phasors(str(tmp_path), "h", "n", 40, 41, run=False)


def test_a_missing_receiver_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        startup.receiver_phasors(str(tmp_path), "h", "n", 40, 41, run=False)
