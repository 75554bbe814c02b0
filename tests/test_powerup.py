# ==============================================================================
# test_powerup.py  Settling-time extraction of the powerup bench
# ==============================================================================
import math
import os

import numpy as np
import pytest

from gopiq import powerup

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exponential_record(tau_cm_i, tau_cm_q, tau_diff_i, start=2e-6, step=1e-9, end=12e-6):
    time = np.arange(0, end, step)
    since = np.clip(time - start, 0, None)
    vcm = np.full_like(time, 0.5)
    cm_i = 0.5 + 0.3 * np.exp(-since / tau_cm_i)
    cm_q = 0.5 - 0.3 * np.exp(-since / tau_cm_q)
    diff_i = 0.1 * np.exp(-since / tau_diff_i)
    diff_q = np.zeros_like(time)
    return time, cm_i, cm_q, vcm, diff_i, diff_q


def test_known_common_mode_settling():
    record = exponential_record(1e-6, 0.2e-6, 0.2e-6)
    expected = 1e-6 * math.log(0.3 / 0.02)
    assert powerup.settle_time(*record, t_start=2e-6) == pytest.approx(expected, abs=2e-9)


def test_differential_settling_can_dominate():
    record = exponential_record(0.2e-6, 0.2e-6, 1e-6)
    expected = 1e-6 * math.log(0.1 / 0.005)
    assert powerup.settle_time(*record, t_start=2e-6) == pytest.approx(expected, abs=2e-9)


def test_slower_channel_sets_the_figure_in_either_order():
    slow_i = powerup.settle_time(*exponential_record(1e-6, 0.5e-6, 0.1e-6), t_start=2e-6)
    slow_q = powerup.settle_time(*exponential_record(0.5e-6, 1e-6, 0.1e-6), t_start=2e-6)
    assert slow_i == pytest.approx(slow_q, abs=2e-9)
    assert slow_i == pytest.approx(1e-6 * math.log(15), abs=2e-9)


def test_quiet_record_settles_at_once():
    time = np.linspace(0, 5e-6, 501)
    flat = np.full_like(time, 0.5)
    zero = np.zeros_like(time)
    assert powerup.settle_time(time, flat, flat, flat, zero, zero, 1e-6) == 0.0


def test_unsettled_record_fails():
    record = exponential_record(20e-6, 0.2e-6, 0.2e-6)
    with pytest.raises(powerup.SettleError):
        powerup.settle_time(*record, t_start=2e-6)


def test_unequal_lengths_fail():
    time, cm_i, cm_q, vcm, diff_i, diff_q = exponential_record(1e-6, 1e-6, 1e-6)
    with pytest.raises(powerup.SettleError):
        powerup.settle_time(time, cm_i[:-1], cm_q, vcm, diff_i, diff_q, 2e-6)


def test_file_case_and_ramp_end():
    path = os.path.join(CASES, "powerup_settling.txt")
    time, columns = powerup.read_wrdata(path)
    assert powerup.ramp_end(time, columns["v(vdd)"]) == pytest.approx(9.99e-6, abs=2e-8)
    # common mode of I is the slowest: 0.3 V decaying with 1 us from 12 us
    expected = 12e-6 + 1e-6 * math.log(15) - 10e-6
    assert powerup.case_settle(path) == pytest.approx(expected, abs=2e-8)


def test_garbled_file_fails():
    with pytest.raises(powerup.SettleError):
        powerup.read_wrdata(os.path.join(CASES, "powerup_garbled.txt"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(vdd) v(ip)\n" + "\n".join(f"{i} 1 0.5" for i in range(20)))
    with pytest.raises(powerup.SettleError):
        powerup.read_wrdata(str(path))
