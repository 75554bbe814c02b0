# ==============================================================================
# conversion.py  Conversion gain from the conversion bench
# ==============================================================================
"""Conversion gain, differential IF output over the available voltage EMF/2.

The conversion bench writes conversion_waves.txt with the time and the
differential outputs out_i and out_q, and conversion_settings.txt with the
EMF, the IF and the window of the antenna port in receive mode (ant_start_s,
ant_stop_s). The calibration port's gain comes from the calibration bench's
whole-circuit run, through gain_db.
"""

import math
import os
import sys
from pathlib import Path

from gopiq.rf_waveforms import read_settings, read_wrdata, tone_amplitude

PORTS = ("ant",)
OUTPUTS = ("i", "q")
COLUMN_NAMES = tuple(f"out_{name}" for name in OUTPUTS)
SETTINGS = ("emf_v", "if_hz") + tuple(f"{port}_{edge}_s" for port in PORTS for edge in ("start", "stop"))


def gain_db(output_amplitude, emf_amplitude):
    """Gain in dB of an output amplitude over the available voltage EMF/2."""
    if not (output_amplitude > 0 and emf_amplitude > 0):
        raise ValueError("amplitudes must be positive")
    return 20.0 * math.log10(output_amplitude / (emf_amplitude / 2.0))


def lowest(figures):
    """Name and value of the lowest figure."""
    if not figures:
        raise ValueError("no figures")
    name = min(figures, key=figures.get)
    return name, figures[name]


def measure(directory):
    """Gain of every output, the lower per port, and the lowest of all."""
    directory = Path(directory)
    settings = read_settings(directory / "conversion_settings.txt", SETTINGS)
    waves = read_wrdata(directory / "conversion_waves.txt", ("time",) + COLUMN_NAMES)

    gains = {}
    for port in PORTS:
        for output in OUTPUTS:
            amplitude = tone_amplitude(waves["time"], waves[f"out_{output}"], settings["if_hz"],
                                       settings[f"{port}_start_s"], settings[f"{port}_stop_s"])
            gains[f"{port}_{output}"] = gain_db(amplitude, settings["emf_v"])

    figures = {f"gain_{name}_db": value for name, value in gains.items()}
    for port in PORTS:
        figures[f"gain_{port}_db"] = lowest({k: v for k, v in gains.items() if k.startswith(port)})[1]
    figures["gain_db"] = lowest(gains)[1]
    return figures


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("conversion: SIGNOFF_DIR is not set")
    for name, value in measure(directory).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
