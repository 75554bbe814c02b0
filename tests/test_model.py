# ==============================================================================
# test_model.py  Tests of the calibration model and its block-run readers
# ==============================================================================
import numpy as np
import pytest

from gopiq import blocks
from gopiq.model import (MID_CODE, Plant, Receiver, calibrate, counts, image_rejection_db, linear_ratio,
                         settle_ms)
from gopiq.stepper import Stepper


# ------------------------------------------------------------------------------
# Image rejection and the sample-instant plant
# ------------------------------------------------------------------------------
def test_image_rejection_of_known_errors():
    # 1% of gain alone: IRR = 4 / e^2 = 46.0 dB; 1 degree alone: 41.2 dB
    assert image_rejection_db(1.01j) == pytest.approx(10 * np.log10(4 / 0.01 ** 2), abs=0.05)
    assert image_rejection_db(1j * np.exp(1j * np.radians(1))) == pytest.approx(41.18, abs=0.02)
    # a receiver wired the other way round reads below 0 dB
    assert image_rejection_db(-1.01j) < 0


@pytest.mark.parametrize("phase_deg, gain, signs", [(+2, 0, (1, 0)), (-2, 0, (-1, 0)),
                                                    (0, +0.05, (0, 1)), (0, -0.05, (0, -1))])
def test_count_signs_follow_the_errors(phase_deg, gain, signs):
    plant = Plant(linear_ratio(gain, phase_deg), 0.16, start_phase=0.3)
    phase_count, gain_count = counts(plant.decisions(MID_CODE, MID_CODE, 0, 800))
    assert (np.sign(phase_count), np.sign(gain_count)) == signs


def test_perfect_receiver_counts_zero_on_the_whole_grid():
    plant = Plant(linear_ratio(), 0.16, start_phase=0.1)
    assert counts(plant.decisions(MID_CODE, MID_CODE, 0, 800)) == (0, 0)


def test_noise_repeats_for_the_same_samples():
    plant = Plant(linear_ratio(0.01, 1), 0.16, noise_v=5e-3, seed=7)
    first = plant.inputs(MID_CODE, MID_CODE, 100, 50)
    again = plant.inputs(MID_CODE, MID_CODE, 100, 50)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, Plant(linear_ratio(0.01, 1), 0.16, noise_v=5e-3, seed=8)
                              .inputs(MID_CODE, MID_CODE, 100, 50))


def test_counts_reject_a_garbled_window():
    with pytest.raises(ValueError):
        counts(np.zeros((10, 3), dtype=bool))


# ------------------------------------------------------------------------------
# Receiver from block transfers
# ------------------------------------------------------------------------------
def transfers(step=0.0025, ladder=0.0028):
    codes = np.arange(64) - MID_CODE
    zq = 5.0 * (1 + step * codes) * np.exp(-0.7j)
    zi = 5.2 * np.exp(-0.72j) * np.ones(64)
    zx = zi * ladder * codes
    return zq, zi, zx


def test_mixer_factor_reproduces_the_measured_ratio():
    zq, zi, zx = transfers()
    measured = 0.97 * np.exp(1j * np.radians(92.5))
    mixer = Receiver.mixer_from(measured, zq[MID_CODE], zi[MID_CODE], zx[MID_CODE])
    receiver = Receiver(zq, zi, zx, mixer)
    assert receiver.ratio(MID_CODE, MID_CODE) == pytest.approx(measured, abs=1e-12)


def test_gain_code_scales_q_and_the_ladder_rotates_it():
    zq, zi, zx = transfers()
    receiver = Receiver(zq, zi, zx, 1.0)
    up = receiver.ratio(MID_CODE + 4, MID_CODE) / receiver.ratio(MID_CODE, MID_CODE)
    assert abs(up) == pytest.approx(1.01, abs=1e-9)
    turn = receiver.ratio(MID_CODE, MID_CODE + 10) / receiver.ratio(MID_CODE, MID_CODE)
    assert np.degrees(np.angle(turn)) < -1.0


def test_receiver_needs_every_code():
    zq, zi, zx = transfers()
    with pytest.raises(ValueError):
        Receiver(zq[:63], zi, zx, 1.0)


def test_model_calibrates_a_receiver_with_the_bench_errors():
    zq, zi, zx = transfers()
    mixer = Receiver.mixer_from(0.95 * np.exp(1j * np.radians(93)), zq[MID_CODE], zi[MID_CODE], zx[MID_CODE])
    receiver = Receiver(zq, zi, zx, mixer)
    assert receiver.image_rejection_db(MID_CODE, MID_CODE) < 30
    run = calibrate(receiver, {"amplitude_v": 0.16, "start_phase": 0.4, "noise_v": 3e-4}, 1, Stepper)
    assert not run.fail and run.irr_db > 45
    assert run.gcode > MID_CODE and run.pcode > MID_CODE
    assert run.settle_ms < run.freeze_ms <= 5.0
    assert run.end_ms == pytest.approx(6.0)


def test_a_run_that_freezes_early_below_the_target_fails_the_limit():
    zq, zi, zx = transfers()
    receiver = Receiver(zq, zi, zx, 0.95 * np.exp(1j * np.radians(3)))

    class Frozen:
        # freezes at mid scale after one window
        def __init__(self, setting):
            self.gcode = self.pcode = MID_CODE
            self.running, self.clock, self.fail, self.alarm = True, 0, False, None

        def first_sample(self):
            return 9

        def window_samples(self):
            return 800

        def update(self, gain_count, phase_count):
            self.running, self.clock = False, 809

    run = calibrate(receiver, {"amplitude_v": 0.16}, 1, Frozen)
    assert run.irr_db < 45 and run.freeze_ms == pytest.approx(0.101125)
    assert run.settle_ms == pytest.approx(6.0) and run.settle_ms > 5


# ------------------------------------------------------------------------------
# Settle time
# ------------------------------------------------------------------------------
def test_settle_is_the_last_rise_above_the_target():
    trace = [(0.0, 30.0), (0.5, 40.0), (1.2, 47.0), (1.6, 52.0)]
    assert settle_ms(trace, 2.6, fail=False) == pytest.approx(1.2)


def test_a_stream_that_never_converges_counts_its_whole_length():
    trace = [(0.0, 30.0), (1.0, 35.0), (2.0, 41.0), (3.0, 44.9)]
    assert settle_ms(trace, 6.0, fail=False) == pytest.approx(6.0)


def test_a_stream_that_converges_and_drifts_out_counts_its_whole_length():
    trace = [(0.0, 30.0), (1.0, 50.0), (2.0, 52.0), (3.0, 43.0)]
    assert settle_ms(trace, 4.0, fail=False) == pytest.approx(4.0)


def test_a_dip_below_the_target_restarts_the_settle_time():
    trace = [(0.0, 30.0), (1.0, 50.0), (2.0, 44.0), (2.5, 48.0)]
    assert settle_ms(trace, 3.5, fail=False) == pytest.approx(2.5)


def test_fail_counts_the_whole_length_whatever_the_image_rejection():
    trace = [(0.0, 30.0), (1.0, 55.0)]
    assert settle_ms(trace, 6.0, fail=True) == pytest.approx(6.0)


@pytest.mark.parametrize("trace, end", [([], 1.0), ([(0.5, 50.0)], 1.0), ([(0.0, 30.0), (2.0, 50.0)], 1.5),
                                        ([(0.0, 30.0), (2.0, 50.0), (1.0, 50.0)], 3.0)])
def test_garbled_traces_fail(trace, end):
    with pytest.raises(ValueError):
        settle_ms(trace, end, fail=False)


# ------------------------------------------------------------------------------
# Block-run readers
# ------------------------------------------------------------------------------
def tia_log(codes=64, garble=False):
    lines = []
    for sweep in (0, 1):
        for code in range(codes):
            values = " ".join(f"{value:.6g}" for value in (1 + code, -1, 2 + code, -2, 3, -3, 4, -4))
            lines.append(f"tia {sweep} {code} {values}")
    if garble:
        lines[10] = "tia 0 10 1.0 2.0"
    return "\n".join(lines) + "\n"


def test_tia_reader_sorts_the_sweeps():
    transfers = blocks.parse_tia(tia_log())
    assert transfers["a"]["zq"][5] == 2 + 5 - 2j
    assert transfers["a"]["zi"][7] == 1 + 7 - 1j
    assert transfers["a"]["zx"][7] == 2 + 7 - 2j
    assert transfers["b"]["zi"][0] == 3 - 3j and transfers["b"]["zq"][0] == 4 - 4j


@pytest.mark.parametrize("text", [tia_log(codes=63), tia_log(garble=True), ""])
def test_tia_reader_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        blocks.parse_tia(text)


def test_preamp_noise_adds_both_samples_and_kt_over_c():
    sigma = blocks.parse_preamp("preamp gain 40\npreamp onoise_total 0.004\n", 27)
    sampled = 2 * blocks.BOLTZMANN * 300.15 / blocks.SAMPLING_FARAD
    assert sigma == pytest.approx(np.sqrt(2 * 1e-4 ** 2 + sampled), rel=1e-9)


@pytest.mark.parametrize("text", ["preamp gain 40\n", "preamp onoise_total 0.004\n",
                                  "preamp gain 0\npreamp onoise_total 0.004\n"])
def test_preamp_reader_fails_on_missing_lines(text):
    with pytest.raises(ValueError):
        blocks.parse_preamp(text, 27)


def test_phasor_of_a_known_tone_with_drift():
    time = np.arange(0, 2e-6, 0.5e-9)
    omega = 2 * np.pi * 1.01e6
    wave = 0.16 * np.cos(omega * time + 0.3) + 0.01 + 2e3 * time
    assert blocks.phasor(time, wave, 0.5e-6) == pytest.approx(0.16 * np.exp(0.3j), abs=2e-5)
    # a tone that lags reads a negative angle
    assert np.angle(blocks.phasor(time, np.cos(omega * time - 0.5), 0.5e-6)) == pytest.approx(-0.5, abs=1e-4)


def test_phasor_needs_the_whole_window():
    time = np.arange(0, 1.2e-6, 0.5e-9)
    with pytest.raises(ValueError):
        blocks.phasor(time, np.cos(time), 0.5e-6)
