# ==============================================================================
# test_stability.py  Phase-margin extraction of the stability bench
# ==============================================================================
import math
import os

import numpy as np
import pytest

from gopiq import stability

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(4, math.log10(3e9), 67)


def two_pole(a0, p1, p2, frequency=FREQUENCY):
    s = 1j * frequency
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_answer(a0, p1, p2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    return margin, crossover


def record(*blocks):
    lines = ["# gopiq stability loop gains: frequency, real, imaginary"]
    for case, mode, gain in blocks:
        lines.append(f"case {case} {mode}")
        lines += [f" {f:.8e} {z.real:.8e} {z.imag:.8e} " for f, z in zip(FREQUENCY, gain)]
    lines.append(f"end {len(blocks)}")
    return [line + "\n" for line in lines]


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------
def test_two_pole_loop():
    margin, crossover = stability.phase_margin(FREQUENCY, two_pole(1000, 1e5, 1e8))
    expected_margin, expected_crossover = two_pole_answer(1000, 1e5, 1e8)
    assert expected_margin == pytest.approx(51.90, abs=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)


def test_integrator_crosses_at_its_unity_frequency():
    gain = 2e6 / (1j * FREQUENCY)
    margin, crossover = stability.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(90.0, abs=0.01)
    assert crossover == pytest.approx(2e6, rel=0.001)


def test_third_pole_lowers_the_margin():
    # poles at 100 kHz and twice at 100 MHz
    gain = two_pole(1000, 1e5, 1e8) / (1 + 1j * FREQUENCY / 1e8)
    margin, crossover = stability.phase_margin(FREQUENCY, gain)
    at_crossover = two_pole(1000, 1e5, 1e8, crossover) / (1 + 1j * crossover / 1e8)
    assert abs(at_crossover) == pytest.approx(1, rel=0.005)
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + 2 * math.atan(crossover / 1e8))
    assert margin == pytest.approx(expected, abs=0.1)
    assert margin < 30


def test_inverted_loop_is_refused():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, -two_pole(1000, 1e5, 1e8))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_margin_wins_in_either_order(order):
    # the first case has the worse DM loop, the second the worse CM loop
    cases = [("mixer0 tia_i g32 p32", 1e8, 3e7), ("mixer0 tia_q g63 p0", 3e8, 1e7)]
    blocks = []
    for index in order:
        case, dm_pole, cm_pole = cases[index]
        blocks.append((case, "dm", two_pole(1000, 1e5, dm_pole)))
        blocks.append((case, "cm", two_pole(10, 1e6, cm_pole)))
    worst, results = stability.worst_margins(stability.parse_loops(record(*blocks)))
    assert len(results) == 4
    assert worst["dm"] == pytest.approx(two_pole_answer(1000, 1e5, 1e8)[0], abs=0.05)
    assert worst["cm"] == pytest.approx(two_pole_answer(10, 1e6, 1e7)[0], abs=0.05)


def test_main_prints_both_figures(capsys):
    stability.main([os.path.join(CASES, "stability", "stability_loops.txt")])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == {"pm_dm_deg", "pm_cm_deg"}
    assert float(figures["pm_dm_deg"]) == pytest.approx(two_pole_answer(1000, 1e5, 1e8)[0], abs=0.05)
    assert float(figures["pm_cm_deg"]) == pytest.approx(two_pole_answer(10, 1e6, 1e7)[0], abs=0.05)
    assert sum(line.startswith("mixer") for line in lines) == 4


def test_main_reads_the_run_folder(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "stability"))
    stability.main([])
    assert "pm_dm_deg = 51.9" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as error:
        stability.main([])
    assert error.value.code != 0


@pytest.mark.parametrize("name", ["stability_garbled.txt", "stability_truncated.txt",
                                  "stability_no_crossing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(SystemExit) as error:
        stability.main([os.path.join(CASES, name)])
    assert error.value.code != 0


def test_loop_below_unity_fails():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 3e7))


def test_non_finite_value_fails():
    lines = record(("mixer0 tia_i g32 p32", "dm", two_pole(1000, 1e5, 1e8)))
    lines[5] = " 2.0e+04 nan 0.0 \n"
    with pytest.raises(stability.StabilityError):
        stability.parse_loops(lines)


def test_missing_mode_fails():
    lines = record(("mixer0 tia_i g32 p32", "dm", two_pole(1000, 1e5, 1e8)))
    with pytest.raises(stability.StabilityError):
        stability.worst_margins(stability.parse_loops(lines))
