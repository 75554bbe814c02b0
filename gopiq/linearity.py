# ==============================================================================
# linearity.py  Out-of-band IIP3 from the linearity bench
# ==============================================================================
"""Input-referred IM3 and IIP3 of the two-tone test, per output.

The linearity bench writes linearity_waves.txt with the time and the
differential outputs out_i and out_q, and linearity_settings.txt with the IM3
frequency (im3_hz) and three segments, each with the peak EMF of its tones
and its fit window: low and high (two tones each) and gain (one in-band tone
at the IM3 frequency). IM3 is referred to the input by the in-band gain of
the same output, and every level is an available power into 50 ohm.
"""

import math
import os
import sys
from pathlib import Path

from gopiq.rf_waveforms import available_dbm, read_settings, read_wrdata, tone_amplitude

OUTPUTS = ("i", "q")
COLUMN_NAMES = tuple(f"out_{name}" for name in OUTPUTS)
SEGMENTS = ("low", "high", "gain")
SLOPE_RANGE = (2.5, 3.5)
SETTINGS = ("im3_hz",) + tuple(f"{segment}_{key}" for segment in SEGMENTS
                               for key in ("emf_v", "start_s", "stop_s"))


def iip3_dbm(tone_dbm, im3_input_dbm):
    """IIP3 from the tone level and the input-referred IM3, both in dBm."""
    return tone_dbm + (tone_dbm - im3_input_dbm) / 2.0


def slope(low_dbm, high_dbm, low_db, high_db):
    """Change of an output level per dB of input between two levels."""
    if not high_dbm > low_dbm:
        raise ValueError("the high level must exceed the low level")
    return (high_db - low_db) / (high_dbm - low_dbm)


def check_slopes(figures):
    """Raise unless IM3 of every output rises near 3 dB per dB."""
    low, high = SLOPE_RANGE
    wrong = {output: figures[f"im3_slope_{output}"] for output in OUTPUTS
             if not low <= figures[f"im3_slope_{output}"] <= high}
    if wrong:
        text = ", ".join(f"{output} {value:.2f}" for output, value in wrong.items())
        raise ValueError(f"IM3 slope outside {low} to {high} dB/dB ({text}): "
                         "the 1 MHz bin does not hold third-order products")


def measure(directory):
    directory = Path(directory)
    settings = read_settings(directory / "linearity_settings.txt", SETTINGS)
    waves = read_wrdata(directory / "linearity_waves.txt", ("time",) + COLUMN_NAMES)
    frequency = settings["im3_hz"]

    def amplitude(output, segment):
        return tone_amplitude(waves["time"], waves[f"out_{output}"], frequency,
                              settings[f"{segment}_start_s"], settings[f"{segment}_stop_s"])

    tone_dbm = {segment: available_dbm(settings[f"{segment}_emf_v"] / 2.0)
                for segment in ("low", "high")}
    figures = {}
    iip3 = {}
    slopes = {}
    for output in OUTPUTS:
        gain = amplitude(output, "gain") / (settings["gain_emf_v"] / 2.0)
        im3_db = {}
        for segment in ("low", "high"):
            im3 = amplitude(output, segment)
            im3_db[segment] = 20.0 * math.log10(im3)
            referred = available_dbm(im3 / gain)
            figures[f"iip3_{output}_{segment}_dbm"] = iip3_dbm(tone_dbm[segment], referred)
        iip3[output] = figures[f"iip3_{output}_high_dbm"]
        slopes[output] = slope(tone_dbm["low"], tone_dbm["high"], im3_db["low"], im3_db["high"])
        figures[f"im3_slope_{output}"] = slopes[output]
        figures[f"gain_{output}_db"] = 20.0 * math.log10(gain)

    worst = min(OUTPUTS, key=iip3.get)
    figures["iip3_dbm"] = iip3[worst]
    figures["im3_slope"] = slopes[worst]
    return figures


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("linearity: SIGNOFF_DIR is not set")
    figures = measure(directory)
    iip3 = figures.pop("iip3_dbm")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # IIP3 is printed only where the bin holds IM3
    try:
        check_slopes(figures)
    except ValueError as error:
        sys.exit(f"linearity: {error}")
    print(f"iip3_dbm = {iip3:.4f}")


if __name__ == "__main__":
    main()
