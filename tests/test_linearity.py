# ==============================================================================
# test_linearity.py  Two-tone IIP3 extraction
# ==============================================================================
import math

import numpy as np
import pytest

from gopiq import linearity
from gopiq.rf_waveforms import emf_for_dbm, period_average

LOW_DBM = -28.0
HIGH_DBM = -25.0
GAIN_DBM = -40.0
LO_HZ = 432.92e6
WINDOW = (0.6e-6, 1.6e-6)
LEVELS = {"low": LOW_DBM, "high": HIGH_DBM}


def settings_text(skip=None, low_dbm=LOW_DBM, high_dbm=HIGH_DBM):
    values = {"im3_hz": 1e6, "blocker_low_hz": 10e6, "blocker_high_hz": 19e6, "lo_hz": LO_HZ,
              "window_start_s": WINDOW[0], "window_stop_s": WINDOW[1],
              "low_emf_v": emf_for_dbm(low_dbm), "high_emf_v": emf_for_dbm(high_dbm),
              "gain_emf_v": emf_for_dbm(GAIN_DBM)}
    return "".join(f"{name} {value:.9e}\n" for name, value in values.items() if name != skip)


def record(time, level, iip3, gain, order, compression_db):
    """IF output of a path with this IIP3 (dBm) and in-band gain (V/V)."""
    # input-referred IM3 of a path of this order: order * P - (order - 1) * IIP3
    im3 = emf_for_dbm(order * LEVELS[level] - (order - 1.0) * iip3) / 2.0 * gain
    blocker = emf_for_dbm(LEVELS[level]) / 2.0 * gain / 4.0
    if level == "high":
        blocker *= 10.0 ** (compression_db / 20.0)
    return (im3 * np.cos(2 * math.pi * 1e6 * time + 0.3)
            + blocker * (np.cos(2 * math.pi * 10e6 * time) + 0.5 * np.sin(2 * math.pi * 19e6 * time)))


def output_waves(time, iip3, gain, floor_uv, order, compression_db):
    # LO ripple and a start-up tail that ends before the window
    common = (5e-3 * np.cos(2 * math.pi * LO_HZ * time) + 2e-3 * np.sin(4 * math.pi * LO_HZ * time)
              + 0.002 + 0.05 * np.exp(-time / 20e-9))
    waves = {level: common + record(time, level, iip3, gain, order, compression_db)
             for level in LEVELS}
    waves["floor"] = common + floor_uv * 1e-6 * np.sin(2 * math.pi * 1e6 * time + 1.0)
    waves["gain"] = common + emf_for_dbm(GAIN_DBM) / 2.0 * gain * np.sin(2 * math.pi * 1e6 * time)
    return waves


def write_case(directory, i_iip3, q_iip3, gain=35.0, floor_uv=(0.05, 0.05), order=3.0,
               compression_db=0.0, settings=None, drop=(None, None)):
    time = np.arange(0, 16 * 693) * (1.0 / LO_HZ / 16)
    waves = {"i": output_waves(time, i_iip3, gain, floor_uv[0], order, compression_db),
             "q": output_waves(time, q_iip3, 0.9 * gain, floor_uv[1], order, compression_db)}
    for record in linearity.RECORDS:
        outputs = [output for output in "iq" if (record, output) != drop]
        rows = [" ".join(["time"] + [f"out_{output}" for output in outputs])]
        columns = [waves[output][record] for output in outputs]
        rows += [" ".join(f"{value:.12e}" for value in values) for values in zip(time, *columns)]
        (directory / f"linearity_{record}.txt").write_text("\n".join(rows) + "\n")
    (directory / "linearity_settings.txt").write_text(settings or settings_text())


def run_main(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    try:
        linearity.main()
    except SystemExit as stop:
        return capsys.readouterr().out, stop.code
    return capsys.readouterr().out, None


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
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(31.5), abs=0.01)
    assert figures["floor_i_uv"] == pytest.approx(0.05, rel=0.05)
    # IM3 at -28 dBm: 3 * -28 - 2 * 10 = -104 dBm at the input, 35 V/V
    im3_low = emf_for_dbm(-104.0) / 2.0 * 35.0
    assert figures["im3_i_low_uv"] == pytest.approx(im3_low * 1e6, rel=0.01)
    assert figures["floor_margin_i_db"] == pytest.approx(20 * math.log10(im3_low / 0.05e-6), abs=0.5)
    assert figures["compression_i_db"] == pytest.approx(0.0, abs=0.01)
    assert not linearity.problems(figures)


def test_gain_does_not_move_iip3(tmp_path):
    write_case(tmp_path, 4.0, 4.0, gain=70.0)
    assert linearity.measure(tmp_path)["iip3_dbm"] == pytest.approx(4.0, abs=0.05)


def test_lo_ripple_is_averaged_out():
    time = np.arange(0, 16 * 600) * (1.0 / LO_HZ / 16)
    wave = 0.01 * np.cos(2 * math.pi * LO_HZ * time) + 1e-6 * np.sin(2 * math.pi * 1e6 * time)
    ends, mean = period_average(time, wave, 1.0 / LO_HZ)
    assert ends[0] == pytest.approx(time[0] + 1.0 / LO_HZ)
    assert np.max(np.abs(mean - 1e-6 * np.sin(2 * math.pi * 1e6 * ends))) < 1e-8
    with pytest.raises(ValueError):
        period_average(time[:10], wave[:10], 1.0 / LO_HZ)


@pytest.mark.parametrize("change", [-1.0, 0.5])
def test_compression_has_its_sign(tmp_path, change):
    write_case(tmp_path, 10.0, 10.0, compression_db=change)
    assert linearity.measure(tmp_path)["compression_i_db"] == pytest.approx(change, abs=0.01)


# ------------------------------------------------------------------------------
# Bins that hold no third-order product
# ------------------------------------------------------------------------------
def test_first_order_product_fails_the_slope(tmp_path):
    # IM3 that only follows the tones, as a leak would, has slope 1
    write_case(tmp_path, 10.0, 10.0, order=1.0)
    figures = linearity.measure(tmp_path)
    assert figures["im3_slope"] == pytest.approx(1.0, abs=0.01)
    assert any("dB/dB" in text for text in linearity.problems(figures))


def test_main_withholds_iip3_on_a_flat_bin(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, 10.0, 10.0, order=0.0)
    printed, code = run_main(tmp_path, monkeypatch, capsys)
    assert code
    assert "im3_slope = " in printed
    assert "iip3_dbm" not in printed


@pytest.mark.parametrize("floor_uv, passes", [((5.0, 1.0), True), ((1.0, 20.0), False),
                                              ((20.0, 1.0), False)])
def test_floor_margin(tmp_path, monkeypatch, capsys, floor_uv, passes):
    # IM3 at -28 dBm is 70 uV on i and 63 uV on q: 5 uV leaves 23 dB, 20 uV 10 dB
    write_case(tmp_path, 10.0, 10.0, floor_uv=floor_uv)
    printed, code = run_main(tmp_path, monkeypatch, capsys)
    assert "floor_i_uv = " in printed
    assert "floor_margin_db = " in printed
    assert ("iip3_dbm = " in printed) == passes
    assert bool(code) != passes
    if not passes:
        assert "floor" in code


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


@pytest.mark.parametrize("floor_uv", [(0.5, 5.0), (5.0, 0.5)])
def test_smaller_floor_margin_is_reported(tmp_path, floor_uv):
    write_case(tmp_path, 10.0, 10.0, floor_uv=floor_uv)
    figures = linearity.measure(tmp_path)
    worst = min(figures["floor_margin_i_db"], figures["floor_margin_q_db"])
    assert figures["floor_margin_db"] == worst
    assert abs(figures["floor_margin_i_db"] - figures["floor_margin_q_db"]) > 15


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("record", linearity.RECORDS)
def test_missing_record_fails(tmp_path, record):
    write_case(tmp_path, 10.0, 10.0)
    (tmp_path / f"linearity_{record}.txt").unlink()
    with pytest.raises(FileNotFoundError):
        linearity.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, 10.0, 10.0, drop=("floor", "q"))
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_missing_setting_fails(tmp_path):
    write_case(tmp_path, 10.0, 10.0, settings=settings_text(skip="gain_emf_v"))
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_garbled_setting_fails(tmp_path):
    text = settings_text().replace("im3_hz 1.000000000e+06", "im3_hz one")
    write_case(tmp_path, 10.0, 10.0, settings=text)
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_swapped_levels_fail(tmp_path):
    write_case(tmp_path, 10.0, 10.0, settings=settings_text(low_dbm=HIGH_DBM, high_dbm=LOW_DBM))
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_empty_records_fail(tmp_path):
    time = np.arange(0, 16 * 693) * (1.0 / LO_HZ / 16)
    rows = ["time out_i out_q"] + [f"{t:.12e} 0 0" for t in time]
    for record in linearity.RECORDS:
        (tmp_path / f"linearity_{record}.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "linearity_settings.txt").write_text(settings_text())
    with pytest.raises(ValueError):
        linearity.measure(tmp_path)


def test_levels_in_wrong_order_fail():
    with pytest.raises(ValueError):
        linearity.slope(-25.0, -28.0, -80.0, -89.0)
