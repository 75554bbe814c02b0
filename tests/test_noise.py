# ==============================================================================
# test_noise.py  DSB noise figure arithmetic
# ==============================================================================
import math

import pytest

from gopiq import noise

CASES = __import__("pathlib").Path(__file__).parent / "cases"
SOURCE_290K = "source_p_temp_k 290\nsource_n_temp_k 290\ncopy_p_temp_k 290\ncopy_n_temp_k 290\n"
SWITCHES = "ron_tswitch_ohm 6.3\nron_mixer_ohm 10.6\n" + SOURCE_290K


def write_ota(directory, total, gain=10.0, pair=20e-9, fold=10e-9, flicker=5e-9):
    """Probed-copy record: output densities of two OTA devices, the rest outside the OTA."""
    rest = math.sqrt(max(total ** 2 - pair ** 2 - fold ** 2, 0.0))
    lines = ["frequency = 1.0e+06", f"onoise_spectrum = {total:.10e}",
             f"inoise_spectrum = {total / gain:.10e}",
             f"onoise.m.xref.xmin1.msky130_fd_pr__pfet_01v8 = {pair:.10e}",
             f"onoise.m.xref.xmin1.msky130_fd_pr__pfet_01v8.1overf = {flicker:.10e}",
             f"onoise.m.xref.xmin1.msky130_fd_pr__pfet_01v8.id = {math.sqrt(pair ** 2 - flicker ** 2):.10e}",
             f"onoise_r.xref.xrf1.x0.rbody = {fold:.10e}",
             f"onoise_r.xref.xrf1.x0.rbody_thermal = {fold:.10e}",
             f"onoise_rsrcpr = {rest:.10e}"]
    (directory / "noise_ota.txt").write_text("\n".join(lines) + "\n")


def write_case(directory, source, switch, amplifier, poly=3e-9, switches=SWITCHES):
    """Densities in V/rtHz; each pair of resistors shares its power equally."""
    total = math.sqrt(source ** 2 + switch ** 2 + amplifier ** 2 + poly ** 2)
    write_ota(directory, total)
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
    assert noise.measure(tmp_path)[0]["nf_db"] == pytest.approx(0.912, abs=0.002)


def test_switch_noise_is_folded_like_the_source(tmp_path):
    write_case(tmp_path, source=20e-9, switch=20e-9, amplifier=0.0, poly=1e-15)
    assert noise.measure(tmp_path)[0]["nf_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 4),
                                                             abs=0.002)


def test_amplifier_noise_is_not_folded(tmp_path):
    # amplifier noise equal to the sideband share of the source adds exactly 1 to F
    sideband = 20e-9 * math.sqrt(8 / math.pi ** 2)
    write_case(tmp_path, source=20e-9, switch=0.0, amplifier=sideband, poly=1e-15)
    factor = 10 ** (noise.measure(tmp_path)[0]["nf_db"] / 10)
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1, rel=1e-4)


def test_recorded_typical_case():
    densities = noise.read_densities(CASES / "noise_tt" / "noise_densities.txt")
    figures, table = noise.measure(CASES / "noise_tt")
    total = densities["onoise_spectrum"] ** 2
    source = densities["onoise_rsrcp"] ** 2 + densities["onoise_rsrcn"] ** 2
    expected = 10 * math.log10(math.pi ** 2 / 8 * total / source)
    assert figures["nf_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["noise_poly_nv"] > 0
    assert figures["ron_mixer_ohm"] == pytest.approx(10.601, abs=1e-3)
    assert 1.0 < figures["ota_input_nv"] < 10.0
    assert table[1].split()[0] in ("xmin1", "xmin2")


def test_ota_input_noise_known_answer(tmp_path):
    # 20 nV and 10 nV at the output over a noise gain of 10: sqrt(5) nV at the input
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    figures, table = noise.measure(tmp_path)
    assert figures["ota_noise_gain"] == pytest.approx(10.0, rel=1e-6)
    assert figures["ota_input_nv"] == pytest.approx(math.sqrt(5.0), rel=1e-6)
    assert figures["ota_flicker_pct"] == pytest.approx(100 * 25 / 500, rel=1e-6)
    first, second = table[1].split(), table[2].split()
    assert first[0] == "xmin1" and float(first[1]) == pytest.approx(2.0, abs=1e-3)
    assert float(first[2]) == pytest.approx(80.0, abs=0.1)
    assert second[0] == "xrf1" and float(second[2]) == pytest.approx(20.0, abs=0.1)


def test_larger_device_listed_first_in_either_order(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    write_ota(tmp_path, noise.read_densities(tmp_path / "noise_densities.txt")["onoise_spectrum"],
              pair=10e-9, fold=20e-9, flicker=1e-9)
    _, table = noise.measure(tmp_path)
    assert table[1].split()[0] == "xrf1"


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
    write_case(tmp_path, 20e-9, 10e-9, 50e-9, switches="ron_tswitch_ohm 6.3\n" + SOURCE_290K)
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_source_at_circuit_temperature_fails(tmp_path):
    # a source left at 85 C (358.15 K) read the noise figure 0.8 dB low at ss_85C_1v62
    write_case(tmp_path, 20e-9, 10e-9, 50e-9,
               switches=SWITCHES.replace("source_n_temp_k 290", "source_n_temp_k 358.15"))
    with pytest.raises(ValueError, match="source_n_temp_k"):
        noise.measure(tmp_path)


def test_probed_copy_source_off_by_20_mk_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9,
               switches=SWITCHES.replace("copy_p_temp_k 290", "copy_p_temp_k 290.02"))
    with pytest.raises(ValueError, match="copy_p_temp_k"):
        noise.measure(tmp_path)


def test_missing_source_temperature_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9, switches=SWITCHES.replace("copy_n_temp_k 290\n", ""))
    with pytest.raises(ValueError, match="copy_n_temp_k"):
        noise.measure(tmp_path)


def test_missing_ota_record_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    (tmp_path / "noise_ota.txt").unlink()
    with pytest.raises(FileNotFoundError):
        noise.measure(tmp_path)


def test_probed_copy_that_differs_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    total = noise.read_densities(tmp_path / "noise_densities.txt")["onoise_spectrum"]
    write_ota(tmp_path, 1.05 * total)
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_ota_record_without_devices_fails(tmp_path):
    write_case(tmp_path, 20e-9, 10e-9, 50e-9)
    text = (tmp_path / "noise_ota.txt").read_text().replace("xref", "xother")
    (tmp_path / "noise_ota.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.measure(tmp_path)


def test_source_above_total_fails():
    with pytest.raises(ValueError):
        noise.noise_factor(total=1e-16, source=2e-16, switch=0.0)
