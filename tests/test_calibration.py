# ==============================================================================
# test_calibration.py  Tests of the image rejection measurement
# ==============================================================================
import numpy as np
import pytest

from gopiq import calibration


def make_waves(ratio, phase_error_deg, amplitude=0.18, stop=2.2e-6, offset=0.01):
    time = np.arange(0, stop, 0.5e-9)
    omega = 2 * np.pi * calibration.TONE_HZ
    i_diff = amplitude * np.cos(omega * time + 0.7) + offset
    q_diff = ratio * amplitude * np.cos(omega * time + 0.7 + np.radians(90 + phase_error_deg))
    return {"time": time, "ip": 0.5 + i_diff / 2, "in": 0.5 - i_diff / 2,
            "qp": 0.5 + q_diff / 2, "qn": 0.5 - q_diff / 2}


def exact_irr_db(ratio, phase_error_deg):
    cosine = np.cos(np.radians(phase_error_deg))
    return 10 * np.log10((1 + ratio**2 + 2 * ratio * cosine) / (1 + ratio**2 - 2 * ratio * cosine))


def test_known_errors():
    figures = calibration.analyse(make_waves(0.95, 3.0), 1.0e-6, 1)
    assert figures["irr_db"] == pytest.approx(exact_irr_db(0.95, 3.0), abs=0.01)
    assert figures["irr_db"] == pytest.approx(28.9, abs=0.3)
    assert figures["gain_ratio"] == pytest.approx(0.95, rel=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["amplitude_i_mv"] == pytest.approx(180, rel=1e-4)


def test_gain_error_alone_and_phase_error_alone():
    gain_only = calibration.analyse(make_waves(1.02, 0.0), 1.0e-6, 1)["irr_db"]
    phase_only = calibration.analyse(make_waves(1.0, 1.0), 1.0e-6, 1)["irr_db"]
    assert gain_only == pytest.approx(20 * np.log10(2.02 / 0.02), abs=0.01)
    assert phase_only == pytest.approx(exact_irr_db(1.0, 1.0), abs=0.01)
    # a factor of 2 in the gain error costs 6 dB
    double = calibration.analyse(make_waves(1.04, 0.0), 1.0e-6, 1)["irr_db"]
    assert gain_only - double == pytest.approx(6.0, abs=0.2)


def test_swapped_quadrature_reads_negative():
    figures = calibration.analyse(make_waves(0.95, 180 + 3.0), 1.0e-6, 1)
    assert figures["irr_db"] == pytest.approx(-exact_irr_db(0.95, 3.0), abs=0.01)


def test_short_run_and_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        calibration.analyse(make_waves(0.95, 3.0, stop=1.5e-6), 1.0e-6, 1)
    waves = make_waves(0.95, 3.0)
    columns = []
    for name in calibration.VECTORS:
        columns += [waves["time"], waves[name]]
    path = tmp_path / "calibration_waves.txt"
    np.savetxt(path, np.column_stack(columns))
    assert calibration.analyse(calibration.read_waves(str(path)), 1.0e-6, 1)["irr_db"] == pytest.approx(
        exact_irr_db(0.95, 3.0), abs=0.01)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack(columns[:6]))
    with pytest.raises(ValueError):
        calibration.read_waves(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "e=", 3))
    with pytest.raises(ValueError):
        calibration.read_waves(str(garbled))
    with pytest.raises(FileNotFoundError):
        calibration.read_waves(str(tmp_path / "missing.txt"))
