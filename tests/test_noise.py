# ==============================================================================
# test_noise.py  DSB noise figure arithmetic
# ==============================================================================
import math

import pytest

from gopiq import noise

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SWITCHES = "ron_tswitch_ohm 6.3\nron_mixer_ohm 10.6\n"


def write_case(directory, source, switch, amplifier, poly=3e-9, switches=SWITCHES):
    """Densities in V/rtHz; each pair of resistors shares its power equally."""
    total = math.sqrt(source ** 2 + switch ** 2 + amplifier ** 2 + poly ** 2)
    lines = [f"frequency = 1.0e+06", f"onoise_spectrum = {total:.10e}",
             f"onoise_rsrcp = {source / math.sqrt(2):.10e}",
             f"onoise_rsrcn = {source / math.sqrt(2):.10e}",
             f"onoise_rswp = {switch / math.sqrt(2):.10e}",
             f"onoise_rswn = {switch / math.sqrt(2):.10e}",
             f"onoise_r.xtia.xfb.xra.x0.rbody = {poly:.10e}",
             f"onoise.m.xtia.xota.xm1.msky130_fd_pr__nfet_01v8 = {amplifier:.10e}"]
    (directory / "noise_densities.txt").write_text("\n".join(lines) + "\n")
    (directory / "noise_switches.txt").write_text(switches)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ideal_mixer_reads_folding_floor(tmp_path):
    # source alone: F = pi^2/8, 0.91 dB, the floor of a 4-phase passive mixer
    write_case(tmp_path, source=20e-9, switch=0.0, amplifier=0.0, poly=1e-15)
    assert noise.measure(tmp_path)["nf_db"] == pytest.approx(0.912, abs=0.002)


def test_switch_noise_is_folded_like_the_source(tmp_path):
    write_case(tmp_path, source=20e-9, switch=20e-9, amplifier=0.0, poly=1e-15)
    assert noise.measure(tmp_path)["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 4),
                                                             abs=0.002)


def test_amplifier_noise_is_not_folded(tmp_path):
    # amplifier noise equal to the sideband share of the source adds exactly 1 to F
    sideband = 20e-9 * math.sqrt(8 / math.pi ** 2)
    write_case(tmp_path, source=20e-9, switch=0.0, amplifier=sideband, poly=1e-15)
    factor = 10 ** (noise.measure(tmp_path)["nf_db"] / 10)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1, rel=1e-4)


def test_recorded_typical_case():
    densities = noise.read_densities(CASES / "noise_tt" / "noise_densities.txt")
    figures = noise.measure(CASES / "noise_tt")
    total = densities["onoise_spectrum"] ** 2
    source = densities["onoise_rsrcp"] ** 2 + densities["onoise_rsrcn"] ** 2
    expected = 10 * math.log10(math.pi ** 2 / 8 * total / source)
    assert figures["nf_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["noise_poly_nv"] > 0
    assert figures["ron_mixer_ohm"] == pytest.approx(10.6005)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_densities_fail(tmp_path):
    (tmp_path / "noise_switches.txt").write_text(SWITCHES)
    with pytest.raises(FileNotFoundError):
        noise.measure(tmp_path)


def test_missing_source_entry_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    text = (tmp_path / "noise_densities.txt").read_text().replace("onoise_rsrcn", "onoise_other")
    (tmp_path / "noise_densities.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    with (tmp_path / "noise_densities.txt").open("a") as handle:
        handle.write("onoise_rx = nan\n")
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_silent_poly_resistors_fail(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9, poly=0.0)
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_missing_switch_record_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9, switches="ron_tswitch_ohm 6.3\n")
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_source_above_total_fails():
    with pytest.raises(ValueError):
        noise.noise_factor(total=1e-16, source=2e-16, switch=0.0)
