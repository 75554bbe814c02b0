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

The noise factor is defined against a source at the standard noise
temperature of 290 K, so the bench holds the source resistors of both copies
there (source_p_temp_k, source_n_temp_k, copy_p_temp_k, copy_n_temp_k) and
the figure is refused for a source at any other temperature.

noise_ota.txt holds the densities of the probed copy of the TIA, referred to
the probe in series with the OTA input, so its output over input density is
the OTA noise gain and each OTA device's output density over that gain is
its share of the OTA input noise.
"""

import math
import os
import re
import sys
from pathlib import Path

from gopiq.rf_waveforms import read_settings

TOTAL = "onoise_spectrum"
SOURCE = ("onoise_rsrcp", "onoise_rsrcn")
SWITCH = ("onoise_rswp", "onoise_rswn")
SIDEBAND_SHARE = 8.0 / math.pi ** 2
SOURCE_TEMP_K = 290.0
SOURCE_TEMP_TOLERANCE_K = 0.01
TEMPERATURES = ("source_p_temp_k", "source_n_temp_k", "copy_p_temp_k", "copy_n_temp_k")

OTA_RECORD   = "noise_ota.txt"
OTA_INSTANCE = "xref"
COPY_TOLERANCE = 0.01
OTA_MOS      = re.compile(rf"onoise\.m\.{OTA_INSTANCE}\.([^.]+)\.[^.]+(\.1overf)?")
OTA_RESISTOR = re.compile(rf"onoise_r\.{OTA_INSTANCE}\.([^.]+)\.x0\.(?:rbody|rhead)(_1overf)?")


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


def ota_devices(densities):
    """{device: (output power, flicker output power)} of the OTA in the probed copy."""
    devices = {}
    for name, value in densities.items():
        match = OTA_MOS.fullmatch(name) or OTA_RESISTOR.fullmatch(name)
        if not match:
            continue
        total, flicker = devices.get(match[1], (0.0, 0.0))
        if match[2]:
            flicker += value ** 2
        else:
            total += value ** 2
        devices[match[1]] = (total, flicker)
    return devices


def ota_input_noise(densities, reference_total):
    """Noise gain, OTA input noise (V/rtHz) and per-device input densities."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not densities.get(name, 0.0) > 0:
            raise ValueError(f"OTA noise record lacks {name}")
    total = densities["onoise_spectrum"]
    if abs(total - reference_total) > COPY_TOLERANCE * reference_total:
        raise ValueError(f"probed copy gives {total:.4g} V/rtHz at the output, the TIA "
                         f"{reference_total:.4g}: the copy no longer matches gopiq_tia")
    gain = total / densities["inoise_spectrum"]
    devices = ota_devices(densities)
    if not devices:
        raise ValueError(f"OTA noise record holds no device of {OTA_INSTANCE}")
    power = sum(total for total, _ in devices.values())
    if not power > 0:
        raise ValueError("the OTA devices make no noise")
    shares = {name: (math.sqrt(total) / gain, total / power, flicker / total if total else 0.0)
              for name, (total, flicker) in devices.items()}
    return gain, math.sqrt(power) / gain, shares


def share_table(shares, floor=0.005):
    """Lines of the per-device table, largest first, devices under floor summed."""
    lines = [f"{'device':10s} {'nV/rtHz':>8s} {'share %':>8s} {'flicker %':>10s}"]
    rest = 0.0
    for name, (density, share, flicker) in sorted(shares.items(), key=lambda item: -item[1][1]):
        if share < floor:
            rest += share
            continue
        lines.append(f"{name:10s} {1e9 * density:8.3f} {100 * share:8.1f} {100 * flicker:10.0f}")
    lines.append(f"{'others':10s} {'':8s} {100 * rest:8.1f}")
    return lines


def measure(directory):
    directory = Path(directory)
    densities = read_densities(directory / "noise_densities.txt")
    switches = read_settings(directory / "noise_switches.txt", ("ron_tswitch_ohm", "ron_mixer_ohm") + TEMPERATURES)
    for name in TEMPERATURES:
        if abs(switches[name] - SOURCE_TEMP_K) > SOURCE_TEMP_TOLERANCE_K:
            raise ValueError(f"{name} is {switches[name]:.2f} K: the noise figure needs the source "
                             f"at {SOURCE_TEMP_K:.0f} K")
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
    ota = read_densities(directory / OTA_RECORD)
    gain, ota_noise, shares = ota_input_noise(ota, densities[TOTAL])
    flicker = sum(density ** 2 * fraction for density, _, fraction in shares.values())
    figures = {
        "nf_db": 10.0 * math.log10(factor),
        "ron_tswitch_ohm": switches["ron_tswitch_ohm"],
        "ron_mixer_ohm": switches["ron_mixer_ohm"],
        "noise_out_nv": 1e9 * math.sqrt(total),
        "noise_source_nv": 1e9 * math.sqrt(source),
        "noise_switch_nv": 1e9 * math.sqrt(switch),
        "noise_poly_nv": 1e9 * math.sqrt(poly),
        "noise_amplifier_nv": 1e9 * math.sqrt(max(total - source - switch, 0.0)),
        "ota_noise_gain": gain,
        "ota_input_nv": 1e9 * ota_noise,
        "ota_flicker_pct": 100.0 * flicker / ota_noise ** 2,
    }
    return figures, share_table(shares)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("noise: SIGNOFF_DIR is not set")
    figures, table = measure(directory)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("OTA input noise at 1 MHz by device (probed copy)")
    for line in table:
        print(line)


if __name__ == "__main__":
    main()
