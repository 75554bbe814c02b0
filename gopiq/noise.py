# ==============================================================================
# noise.py  DSB noise figure from the .noise densities
# ==============================================================================
"""DSB noise figure of the LTI baseband equivalent of the I path.

The noise bench writes noise_densities.txt ("name = value" lines of the
noise1 plot, output densities in V/rtHz) and noise_switches.txt (ron_tswitch_ohm,
ron_mixer_ohm). The source resistors are rsrcp and rsrcn, the switch
resistors rswp and rswn. Their noise in the equivalent already holds the
noise folded from every LO harmonic; the source noise in the two signal
sidebands alone is 8/pi^2 of it.
"""

import math
import os
import sys
from pathlib import Path

from gopiq.rf_waveforms import read_settings

TOTAL = "onoise_spectrum"
SOURCE = ("onoise_rsrcp", "onoise_rsrcn")
SWITCH = ("onoise_rswp", "onoise_rswn")
SIDEBAND_SHARE = 8.0 / math.pi ** 2


def read_densities(path):
    """Read "name = value" lines as printed by ngspice."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no noise densities")
    densities = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}") from None
        if not equals or not name.strip() or not math.isfinite(number_value) or number_value < 0:
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
        densities[name.strip()] = number_value
    return densities


def poly_resistor_power(densities):
    """Summed output noise power of the poly resistor bodies and heads."""
    return sum(value ** 2 for name, value in densities.items()
               if name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead")))


def noise_factor(total, source, switch):
    """DSB noise factor from output noise powers (V^2/Hz) of the equivalent."""
    if not (total > 0 and source > 0 and switch >= 0):
        raise ValueError("noise powers must be positive")
    if source + switch > total * (1 + 1e-6):
        raise ValueError("source and switch noise exceed the total")
    return total / (SIDEBAND_SHARE * source)


def measure(directory):
    directory = Path(directory)
    densities = read_densities(directory / "noise_densities.txt")
    switches = read_settings(directory / "noise_switches.txt", ("ron_tswitch_ohm", "ron_mixer_ohm"))
    missing = [name for name in (TOTAL,) + SOURCE + SWITCH if name not in densities]
    if missing:
        raise ValueError(f"noise densities lack {', '.join(missing)}")

    total = densities[TOTAL] ** 2
    source = sum(densities[name] ** 2 for name in SOURCE)
    switch = sum(densities[name] ** 2 for name in SWITCH)
    poly = poly_resistor_power(densities)
    if not poly > 0:
        raise ValueError("the poly resistors make no noise in .noise")

    factor = noise_factor(total, source, switch)
    return {
        "nf_db": 10.0 * math.log10(factor),
        "ron_tswitch_ohm": switches["ron_tswitch_ohm"],
        "ron_mixer_ohm": switches["ron_mixer_ohm"],
        "noise_out_nv": 1e9 * math.sqrt(total),
        "noise_source_nv": 1e9 * math.sqrt(source),
        "noise_switch_nv": 1e9 * math.sqrt(switch),
        "noise_poly_nv": 1e9 * math.sqrt(poly),
        "noise_amplifier_nv": 1e9 * math.sqrt(max(total - source - switch, 0.0)),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("noise: SIGNOFF_DIR is not set")
    for name, value in measure(directory).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
