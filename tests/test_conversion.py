# ==============================================================================
# test_conversion.py  Conversion gain measurement
# ==============================================================================
import math
import shutil

import numpy as np
import pytest

from gopiq import conversion
from gopiq.rf_waveforms import read_wrdata, tone_amplitude, tone_phasor

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LOAD_CASE = CASES / "conversion_50ohm"


SETTINGS = "emf_v 0.01\nif_hz 1e6\nant_start_s 0.5e-6\nant_stop_s 1.5e-6\n"


def write_case(directory, waves, settings=SETTINGS):
    time = np.linspace(0, 1.6e-6, 3201)
    names = ["time"] + [f"out_{name}" for name in waves]
    rows = [" ".join(names)]
    columns = [time] + [waves[name](time) for name in waves]
    for index in range(time.size):
        rows.append(" ".join(f"{column[index]:.9e}" for column in columns))
    (directory / "conversion_waves.txt").write_text("\n".join(rows) + "\n")
    (directory / "conversion_settings.txt").write_text(settings)


def tone(amplitude, phase=0.0, frequency=1e6):
    return lambda t: amplitude * np.cos(2 * math.pi * frequency * t + phase)


# ------------------------------------------------------------------------------
# Reference of the gain (50 ohm source into a 50 ohm load)
# ------------------------------------------------------------------------------
def test_matched_load_reads_zero_db():
    figures = conversion.measure(LOAD_CASE)
    assert sorted(figures) == ["gain_ant_db", "gain_ant_i_db", "gain_ant_q_db", "gain_db"]
    for value in figures.values():
        assert value == pytest.approx(0.0, abs=0.01)


def test_emf_reference_would_read_six_db_low():
    waves = read_wrdata(LOAD_CASE / "conversion_waves.txt")
    amplitude = tone_amplitude(waves["time"], waves["out_i"], 1e6, 0.5e-6, 1.5e-6)
    emf = 6.32456e-3
    against_emf = 20 * math.log10(amplitude / emf)
    assert against_emf == pytest.approx(-6.02, abs=0.01)
    assert conversion.gain_db(amplitude, emf) - against_emf == pytest.approx(6.02, abs=0.01)


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------
def test_fit_known_amplitude_and_phase_beside_other_tones():
    time = np.linspace(0, 3e-6, 30001)
    signal = (0.3 + 0.05 * np.cos(2 * math.pi * 1e6 * time - 0.7)
              + 0.2 * np.cos(2 * math.pi * 10e6 * time)
              + 0.1 * np.sin(2 * math.pi * 19e6 * time))
    phasor = tone_phasor(time, signal, 1e6, 0.4e-6)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(phasor * np.exp(2j * math.pi * 1e6 * 0.0)) == pytest.approx(-0.7, abs=2e-3)


def test_fit_ignores_start_transient():
    time = np.linspace(0, 2.5e-6, 25001)
    signal = 0.02 * np.sin(2 * math.pi * 1e6 * time) + np.where(time < 0.5e-6, 1.0, 0.0)
    assert tone_amplitude(time, signal, 1e6, 0.5e-6) == pytest.approx(0.02, rel=1e-3)


def test_fit_keeps_to_its_window():
    time = np.linspace(0, 3e-6, 30001)
    amplitude = np.where(time < 1.5e-6, 0.01, 0.04)
    signal = amplitude * np.cos(2 * math.pi * 1e6 * time)
    assert tone_amplitude(time, signal, 1e6, 0.4e-6, 1.5e-6) == pytest.approx(0.01, rel=1e-3)
    assert tone_amplitude(time, signal, 1e6, 1.8e-6, 3e-6) == pytest.approx(0.04, rel=1e-3)


def test_gain_of_a_known_receiver():
    # 31 dB against EMF/2 of 10 mV
    amplitude = 0.005 * 10 ** (31 / 20)
    assert conversion.gain_db(amplitude, 0.01) == pytest.approx(31.0, abs=1e-9)
    assert conversion.gain_db(2 * amplitude, 0.01) == pytest.approx(37.02, abs=0.01)


# ------------------------------------------------------------------------------
# Lowest of the outputs, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("output", ["i", "q"])
def test_lowest_output_is_reported(tmp_path, output):
    # the chosen output has half the other's amplitude
    def wave(name):
        return tone(0.4 if name == output else 0.8)

    write_case(tmp_path, {name: wave(name) for name in conversion.OUTPUTS})
    figures = conversion.measure(tmp_path)
    low_db = 20 * math.log10(0.4 / 0.005)
    high_db = 20 * math.log10(0.8 / 0.005)
    other = "q" if output == "i" else "i"
    assert figures["gain_db"] == pytest.approx(low_db, abs=0.01)
    assert figures["gain_ant_db"] == pytest.approx(low_db, abs=0.01)
    assert figures[f"gain_ant_{output}_db"] == pytest.approx(low_db, abs=0.01)
    assert figures[f"gain_ant_{other}_db"] == pytest.approx(high_db, abs=0.01)


def test_lowest_picks_minimum_in_both_orders():
    assert conversion.lowest({"a": 30.0, "b": 27.0}) == ("b", 27.0)
    assert conversion.lowest({"a": 27.0, "b": 30.0}) == ("a", 27.0)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_directory_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        conversion.measure(tmp_path / "absent")


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, {"i": tone(0.5)})
    with pytest.raises(ValueError):
        conversion.measure(tmp_path)


def test_missing_setting_fails(tmp_path):
    write_case(tmp_path, {name: tone(0.5) for name in conversion.OUTPUTS},
               settings="emf_v 0.01\nif_hz 1e6\nant_start_s 0.5e-6\n")
    with pytest.raises(ValueError):
        conversion.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    shutil.copy(LOAD_CASE / "conversion_settings.txt", tmp_path)
    text = (LOAD_CASE / "conversion_waves.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "conversion_waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        conversion.measure(tmp_path)


def test_record_too_short_fails():
    time = np.linspace(0, 1.2e-6, 1201)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.sin(2 * math.pi * 1e6 * time), 1e6, 0.5e-6)


def test_silent_output_fails(tmp_path):
    write_case(tmp_path, {name: (lambda t: 0 * t) for name in conversion.OUTPUTS})
    with pytest.raises(ValueError):
        conversion.measure(tmp_path)
