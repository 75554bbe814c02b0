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


def write_record(path, time, supply, ip, in_, qp, qn, vcm):
    rows = np.column_stack([time, supply, ip, in_, qp, qn, vcm])
    header = " time v(vdd) v(ip) v(in) v(qp) v(qn) v(vcm)\n"
    path.write_text(header + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def rippled_record(tau_diff, ripple, start=3e-6, end=5e-6):
    """1 us supply ramp, hold released at 3 us, I differential output decaying
    from 100 mV, LO ripple on every output on an uneven time grid."""
    period = powerup.AVERAGED_CASES["lorun"]
    rng = np.random.default_rng(7)
    time = np.arange(0, end, 20e-12)
    time[1:] += rng.uniform(-8e-12, 8e-12, time.size - 1)
    supply = np.clip(time / 1e-6, 0, 1) * 1.62
    since = np.clip(time - start, 0, None)
    lo = np.sin(2 * np.pi * time / period)
    second = np.cos(4 * np.pi * time / period)
    diff_i = 0.1 * np.exp(-since / tau_diff)
    ip = 0.45 + diff_i / 2 + ripple * lo
    in_ = 0.45 - diff_i / 2 - ripple * lo
    qp = 0.45 + ripple * second
    qn = 0.45 - ripple * second
    vcm = np.full_like(time, 0.45)
    return time, supply, ip, in_, qp, qn, vcm


def test_period_average_of_ripple_and_ramp():
    period = 2e-9
    time = np.linspace(0, 40e-9, 40001)
    values = 0.3 + 0.05 * np.sin(2 * np.pi * time / period) + 1e6 * time
    averaged_time, averaged = powerup.period_average(time, values, period)
    # trailing window: the mean lags the ramp by half a period
    assert averaged_time[0] == pytest.approx(period, abs=2e-12)
    assert averaged == pytest.approx(0.3 + 1e6 * (averaged_time - period / 2), abs=1e-6)


def test_period_average_rejects_short_record():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(powerup.SettleError):
        powerup.period_average(time, np.zeros_like(time), 2e-9)


def test_lo_ripple_is_averaged_out(tmp_path):
    path = tmp_path / "powerup_lorun.txt"
    write_record(path, *rippled_record(0.2e-6, 0.03))
    expected = 2e-6 + 0.2e-6 * math.log(0.1 / 0.005)
    period = powerup.AVERAGED_CASES["lorun"]
    assert powerup.case_settle(str(path), period) == pytest.approx(expected, abs=5e-9)
    # without the average, 60 mV of differential ripple never settles
    with pytest.raises(powerup.SettleError):
        powerup.case_settle(str(path))


def test_worst_case_sets_the_row_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for case in ("ramp10", "ramp100", "preset"):
        (tmp_path / f"powerup_{case}.txt").write_text(
            open(os.path.join(CASES, "powerup_settling.txt")).read())
    held = 12e-6 + 1e-6 * math.log(15) - 10e-6
    late = 5.5e-6 - 1e-6 + 0.2e-6 * math.log(20)
    for start, worst in ((3e-6, held), (5.5e-6, late)):
        write_record(tmp_path / "powerup_lorun.txt",
                     *rippled_record(0.2e-6, 0.03, start=start, end=8e-6))
        powerup.main()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_us"]) == pytest.approx(worst * 1e6, abs=0.01)
        assert set(printed) == {f"settle_{case}_us" for case in powerup.CASES} | {"settle_us"}


def test_missing_lo_case_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for case in ("ramp10", "ramp100", "preset"):
        (tmp_path / f"powerup_{case}.txt").write_text(
            open(os.path.join(CASES, "powerup_settling.txt")).read())
    with pytest.raises(SystemExit):
        powerup.main()
