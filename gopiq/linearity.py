# ==============================================================================
# linearity.py  Out-of-band IIP3 from the linearity bench
# ==============================================================================
"""Input-referred IM3 and IIP3 of the two-tone test, per output.

The linearity bench writes one file per run, linearity_RECORD.txt with the
time and the differential outputs out_i and out_q, for the records floor (no
tone), low and high (two tones) and gain (one in-band tone at the IM3
frequency). linearity_settings.txt holds the IM3 and blocker frequencies, the
LO frequency, the fit window shared by all runs and the peak EMF of each
record's tones. IM3 is referred to the input by the in-band gain of the same
output, and every level is an available power into 50 ohm.
"""

import math
import os
import sys
from pathlib import Path

from gopiq.rf_waveforms import (available_dbm, period_average, read_settings, read_wrdata,
                                tone_amplitude)

OUTPUTS = ("i", "q")
RECORDS = ("floor", "low", "high", "gain")
COLUMN_NAMES = tuple(f"out_{output}" for output in OUTPUTS)
SETTINGS = ("im3_hz", "blocker_low_hz", "blocker_high_hz", "lo_hz", "window_start_s",
            "window_stop_s", "low_emf_v", "high_emf_v", "gain_emf_v")
SLOPE_RANGE = (2.5, 3.5)
FLOOR_MARGIN_DB = 20.0


def iip3_dbm(tone_dbm, im3_input_dbm):
    """IIP3 from the tone level and the input-referred IM3, both in dBm."""
    return tone_dbm + (tone_dbm - im3_input_dbm) / 2.0


def slope(low_dbm, high_dbm, low_db, high_db):
    """Change of an output level per dB of input between two levels."""
    if not high_dbm > low_dbm:
        raise ValueError("the high level must exceed the low level")
    return (high_db - low_db) / (high_dbm - low_dbm)


def problems(figures):
    """What keeps the IM3 bins from giving an IIP3, as a list of sentences."""
    found = []
    low, high = SLOPE_RANGE
    for output in OUTPUTS:
        value = figures[f"im3_slope_{output}"]
        if not low <= value <= high:
            found.append(f"IM3 of {output} rises {value:.2f} dB/dB, outside {low} to {high}")
        margin = figures[f"floor_margin_{output}_db"]
        if not margin >= FLOOR_MARGIN_DB:
            found.append(f"IM3 of {output} stands {margin:.1f} dB over the no-tone floor, "
                         f"under {FLOOR_MARGIN_DB:.0f} dB")
    return found


def measure(directory):
    directory = Path(directory)
    settings = read_settings(directory / "linearity_settings.txt", SETTINGS)
    start = settings["window_start_s"]
    stop = settings["window_stop_s"]
    if not 0 < settings["im3_hz"] < settings["lo_hz"]:
        raise ValueError("the IM3 frequency must lie between 0 and the LO frequency")

    # LO ripple and its harmonics leak into a window of a fractional number of
    # LO periods, so every record is averaged over one LO period first
    smooth = {}
    for record in RECORDS:
        waves = read_wrdata(directory / f"linearity_{record}.txt", ("time",) + COLUMN_NAMES)
        for output in OUTPUTS:
            smooth[output, record] = period_average(waves["time"], waves[f"out_{output}"],
                                                    1.0 / settings["lo_hz"])

    def amplitude(output, record, frequency):
        return tone_amplitude(*smooth[output, record], frequency, start, stop,
                              settings["im3_hz"])

    tone_dbm = {level: available_dbm(settings[f"{level}_emf_v"] / 2.0)
                for level in ("low", "high")}
    blockers = (settings["blocker_low_hz"], settings["blocker_high_hz"])
    figures = {}
    iip3 = {}
    for output in OUTPUTS:
        gain = amplitude(output, "gain", settings["im3_hz"]) / (settings["gain_emf_v"] / 2.0)
        if not gain > 0:
            raise ValueError(f"no in-band tone in the gain record of {output}")
        floor = amplitude(output, "floor", settings["im3_hz"])
        figures[f"gain_{output}_db"] = 20.0 * math.log10(gain)
        figures[f"floor_{output}_uv"] = floor * 1e6

        im3 = {}
        for level in ("low", "high"):
            im3[level] = amplitude(output, level, settings["im3_hz"])
            if not im3[level] > 0:
                raise ValueError(f"no IM3 in the {level} record of {output}")
            figures[f"im3_{output}_{level}_uv"] = im3[level] * 1e6
            referred = available_dbm(im3[level] / gain)
            figures[f"iip3_{output}_{level}_dbm"] = iip3_dbm(tone_dbm[level], referred)
        iip3[output] = figures[f"iip3_{output}_high_dbm"]
        figures[f"im3_slope_{output}"] = slope(tone_dbm["low"], tone_dbm["high"],
                                               20.0 * math.log10(im3["low"]),
                                               20.0 * math.log10(im3["high"]))
        if not floor > 0:
            raise ValueError(f"the floor record of {output} is empty")
        figures[f"floor_margin_{output}_db"] = 20.0 * math.log10(min(im3.values()) / floor)

        # gain of each blocker from the low to the high level, 0 dB while linear
        steps = []
        for frequency in blockers:
            low_out, high_out = (amplitude(output, level, frequency) for level in ("low", "high"))
            steps.append(20.0 * math.log10(high_out / low_out)
                         - (tone_dbm["high"] - tone_dbm["low"]))
        figures[f"compression_{output}_db"] = min(steps)

    worst = min(OUTPUTS, key=iip3.get)
    figures["iip3_dbm"] = iip3[worst]
    figures["im3_slope"] = figures[f"im3_slope_{worst}"]
    figures["floor_margin_db"] = min(figures[f"floor_margin_{output}_db"] for output in OUTPUTS)
    return figures


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("linearity: SIGNOFF_DIR is not set")
    figures = measure(directory)
    iip3 = figures.pop("iip3_dbm")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # IIP3 is printed only where the bins hold IM3 well above the floor
    found = problems(figures)
    if found:
        sys.exit("linearity: " + "; ".join(found))
    print(f"iip3_dbm = {iip3:.4f}")


if __name__ == "__main__":
    main()
