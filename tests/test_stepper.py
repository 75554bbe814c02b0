# ==============================================================================
# test_stepper.py  Tests of the code stepper
# ==============================================================================
import pytest

from gopiq import stepper
from gopiq.stepper import COARSE, FOUND, UNIT, CodeSearch, Stepper


def search(direction=+1, code=32, **fields):
    code_search = CodeSearch(direction)
    code_search.code = code
    for name, value in fields.items():
        setattr(code_search, name, value)
    return code_search


# ------------------------------------------------------------------------------
# Sign table and coarse steps
# ------------------------------------------------------------------------------
def test_positive_gain_count_lowers_gcode():
    steps = Stepper(1)
    steps.update(100, 0)
    assert steps.gcode == 28
    steps = Stepper(1)
    steps.update(-100, 0)
    assert steps.gcode == 36


def test_positive_phase_count_raises_pcode():
    steps = Stepper(1)
    steps.update(0, 100)
    assert steps.pcode == 36
    steps = Stepper(1)
    steps.update(0, -100)
    assert steps.pcode == 28


def test_coarse_steps_clamp_at_the_ends():
    up = search(code=61)
    up.step(+10)
    assert (up.code, up.mode, up.fail) == (63, COARSE, False)
    down = search(code=2)
    down.step(-10)
    assert (down.code, down.mode, down.fail) == (0, COARSE, False)


@pytest.mark.parametrize("code, count, previous", [(63, +10, 59), (0, -10, 4)])
def test_push_against_an_end_fails_and_holds(code, count, previous):
    end = search(code=code, last_direction=1 if count > 0 else -1, previous=(previous, 50))
    end.step(count)
    assert (end.code, end.mode, end.fail, end.found_by) == (code, FOUND, True, "end")


# ------------------------------------------------------------------------------
# Leaving coarse mode
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, below, above, probe", [
    (+20, -6, (32, 20), (36, 6), 35),
    (-20, +6, (32, 20), (28, 6), 29),
])
def test_reversal_brackets_and_probes(first, second, below, above, probe):
    code_search = CodeSearch(+1)
    code_search.step(first)
    code_search.step(second)
    if first > 0:
        assert (code_search.below, code_search.above) == (below, above)
    else:
        assert (code_search.below, code_search.above) == (above, below)
    assert (code_search.mode, code_search.code) == (UNIT, probe)


def test_zero_after_a_coarse_step_keeps_the_previous_code():
    code_search = CodeSearch(+1)
    code_search.step(+30)
    code_search.step(0)
    assert code_search.zero == (36, 36)
    assert code_search.below == (32, 30) and code_search.above is None
    assert (code_search.mode, code_search.code) == (UNIT, 37)


def test_zero_at_the_start_searches_downward_first():
    code_search = CodeSearch(+1)
    code_search.step(0)
    assert code_search.zero == (32, 32) and code_search.below is None and code_search.above is None
    assert (code_search.mode, code_search.code) == (UNIT, 31)


def test_gain_search_moves_against_the_count():
    code_search = CodeSearch(-1)
    code_search.step(+30)
    code_search.step(-8)
    assert code_search.below == (28, 8) and code_search.above == (32, 30)
    assert code_search.code == 29


# ------------------------------------------------------------------------------
# Unit steps and the closed bracket
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("below_size, above_size, target", [(3, 5, 20), (5, 3, 21), (4, 4, 20)])
def test_adjacent_opposite_signs_close_on_the_smaller_count(below_size, above_size, target):
    code_search = search(code=21, mode=UNIT, below=(20, below_size), above=(24, 30))
    code_search.step(-above_size)
    assert code_search.above == (21, above_size)
    assert (code_search.mode, code_search.code, code_search.found_by) == (FOUND, target, "adjacent")


def test_null_closes_on_its_centre():
    code_search = search(code=24, mode=UNIT, below=(20, 9), above=(28, 12))
    for code, count in ((24, 0), (23, 0), (22, 0), (21, 0)):
        assert code_search.code == code
        code_search.step(count)
    assert code_search.zero == (21, 24) and code_search.mode == UNIT and code_search.code == 25
    code_search.step(-2)
    assert (code_search.mode, code_search.code, code_search.found_by) == (FOUND, 22, "null")


def test_null_search_fills_the_open_gap():
    code_search = search(code=25, mode=UNIT, below=(20, 9), above=(26, 12))
    code_search.step(0)
    assert code_search.code == 24
    code_search = search(code=21, mode=UNIT, below=(20, 9), above=(26, 12), zero=(22, 23))
    code_search.step(0)
    assert code_search.zero == (21, 23) and code_search.code == 24


def test_new_observation_drops_stale_ends():
    code_search = search(code=22, mode=UNIT, below=(20, 9), above=(23, 4), zero=(21, 22))
    code_search.step(+3)
    assert code_search.below == (22, 3) and code_search.zero is None
    assert (code_search.mode, code_search.code) == (FOUND, 22)

    code_search = search(code=22, mode=UNIT, below=(22, 9), above=(26, 4))
    code_search.step(0)
    assert code_search.below is None and code_search.zero == (22, 22)
    assert code_search.code == 21


def test_found_code_reopens_on_a_contrary_count():
    code_search = search(code=20, mode=FOUND, below=(20, 3), above=(21, 5))
    code_search.step(+2)
    assert (code_search.mode, code_search.code) == (FOUND, 20)
    code_search.step(-2)
    assert code_search.above == (20, 2) and code_search.below is None
    assert (code_search.mode, code_search.code) == (UNIT, 19)


def test_probe_beyond_an_end_fails_where_it_stands():
    code_search = search(code=63, mode=UNIT, below=(62, 8))
    code_search.step(+4)
    assert (code_search.mode, code_search.code, code_search.fail) == (FOUND, 63, True)


# ------------------------------------------------------------------------------
# Windows, freeze, time-out and no tone
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("setting, coarse, unit", [(1, 800, 800), (2, 800, 1600), (3, 800, 2400)])
def test_unit_window_once_both_codes_leave_coarse(setting, coarse, unit):
    steps = Stepper(setting)
    assert steps.window_samples() == coarse
    steps.update(0, 20)
    assert steps.gain.mode == UNIT and steps.phase.mode == COARSE
    assert steps.window_samples() == coarse
    steps.update(0, -20)
    assert steps.window_samples() == unit


def test_clock_accounting():
    steps = Stepper(1)
    assert (steps.first_sample(), steps.step_clock()) == (9, 809)
    steps.update(30, 30)
    assert steps.clock == 809 and steps.first_sample() == 818


def test_both_found_freeze_after_a_window_at_the_found_pair():
    # setting 2, both codes out of coarse: 1600-sample windows, band 4
    steps = Stepper(2)
    steps.gain = search(-1, code=20, mode=UNIT, below=(19, 3), above=(24, 30))
    steps.phase = search(+1, code=40, mode=UNIT, below=(39, 5), above=(44, 30))
    steps.update(10, 0)
    assert not steps.done and steps.gain.mode == FOUND and steps.phase.mode == UNIT
    assert (steps.gcode, steps.pcode) == (19, 41)
    steps.update(-2, -10)
    assert not steps.done and steps.phase.mode == FOUND
    assert (steps.gcode, steps.pcode) == (19, 40)
    # the window at the found pair reads both nulls, so both freeze
    steps.update(4, -6)
    assert steps.done and not steps.fail
    assert (steps.gcode, steps.pcode) == (19, 40)
    with pytest.raises(RuntimeError):
        steps.update(0, 0)


def test_a_found_code_far_from_its_null_takes_coarse_steps_again():
    steps = Stepper(1)
    steps.gain = search(-1, code=19, mode=FOUND, below=(19, 3), above=(20, 4))
    steps.phase = search(+1, code=40, mode=FOUND, below=(39, 2), above=(41, 2), zero=(40, 40))
    steps.update(0, -20)
    assert not steps.done and steps.phase.mode == COARSE and steps.pcode == 36
    assert steps.phase.below is None and steps.phase.previous == (40, 20)
    assert steps.gain.mode == FOUND and steps.gcode == 19


def test_a_found_code_near_its_null_reopens_by_one_code():
    steps = Stepper(1)
    steps.gain = search(-1, code=19, mode=FOUND, below=(19, 3), above=(20, 4))
    steps.phase = search(+1, code=40, mode=FOUND, below=(39, 2), above=(41, 2), zero=(40, 40))
    steps.update(0, -6)
    # 40 now wants down, so the null closes on 39 and 40 and moves to 39
    assert not steps.done and steps.phase.mode == FOUND and steps.pcode == 39


@pytest.mark.parametrize("count, direction", [(4, 0), (-4, 0), (5, 1), (-5, -1)])
def test_counts_within_the_band_read_as_zero(count, direction):
    # 1600-sample unit window: band 4
    code_search = search(+1, code=30, mode=UNIT)
    code_search.step(count, band=4)
    assert code_search.zero == ((30, 30) if direction == 0 else None)
    assert code_search.code == 30 + (direction if direction else -1)


def test_a_push_clears_its_fail_once_the_count_turns_back():
    code_search = search(+1, code=63, mode=UNIT, below=(62, 20))
    code_search.step(+30)
    assert (code_search.mode, code_search.code, code_search.fail) == (FOUND, 63, True)
    code_search.step(-30)
    assert (code_search.mode, code_search.code, code_search.fail) == (UNIT, 62, False)


def test_fail_shows_with_done_only():
    steps = Stepper(1)
    steps.gain = search(-1, code=0, mode=FOUND, fail=True, found_by="end")
    assert not steps.fail
    steps.done = True
    assert steps.fail


def test_time_out_freezes_where_the_codes_are():
    steps = Stepper(1)
    steps.update(-100, 100)
    steps.clock = stepper.TIMEOUT_CLOCKS - 800
    steps.update(-100, 100)
    assert steps.done and steps.fail and steps.alarm == "time-out"
    assert (steps.gcode, steps.pcode, steps.clock) == (36, 36, stepper.TIMEOUT_CLOCKS)


def test_four_full_scale_windows_mean_no_tone():
    steps = Stepper(3)
    for _ in range(3):
        steps.update(-800, 10)
    assert not steps.done
    steps.update(20, 800)
    assert steps.done and steps.fail and steps.alarm == "no tone"
    assert steps.gcode == 44 and steps.windows == 4


def test_no_tone_needs_windows_running():
    steps = Stepper(3)
    for count in (800, 800, 800, 30, 800):
        steps.update(count, 20)
    assert not steps.done and steps.quiet == 1
    assert (steps.gcode, steps.pcode) == (12, 52)


def test_test_setting_counts_once_and_never_steps():
    steps = Stepper(0)
    assert steps.window_samples() == 32
    steps.update(32, -32)
    assert steps.stopped and not steps.done and not steps.fail
    assert (steps.gcode, steps.pcode, steps.clock) == (32, 32, 40)
    with pytest.raises(RuntimeError):
        steps.update(0, 0)


@pytest.mark.parametrize("gain, phase", [(801, 0), (0, 3), (2.5, 0), (0, -802)])
def test_counts_that_cannot_come_from_the_window_raise(gain, phase):
    with pytest.raises(ValueError):
        Stepper(1).update(gain, phase)


def test_unknown_setting_raises():
    with pytest.raises(ValueError):
        Stepper(4)


@pytest.mark.parametrize("clock, expires", [(39190, False), (39191, True)])
def test_time_out_at_5_ms(clock, expires):
    steps = Stepper(1)
    steps.clock = clock
    steps.update(-100, 100)
    assert steps.done == expires
    assert steps.clock == (40000 if expires else 39999)


# ------------------------------------------------------------------------------
# Probes across a known null, and counts of short windows
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("code, count, zero, probe", [(20, +5, (21, 23), 24), (30, -5, (26, 29), 25)])
def test_probe_jumps_a_stretch_already_read_as_zero(code, count, zero, probe):
    code_search = search(code=code, mode=UNIT, zero=zero)
    code_search.step(count)
    assert (code_search.mode, code_search.code) == (UNIT, probe)


def test_probe_steps_one_code_without_a_known_stretch():
    code_search = search(code=20, mode=UNIT, zero=(25, 26))
    code_search.step(+5)
    assert (code_search.mode, code_search.code) == (UNIT, 21)


def test_short_window_counts_weigh_double():
    # setting 2 with the gain code coarse: the window is 800 samples of the
    # 1600 unit window, so the phase count 4 weighs 8 against the 7 stored
    steps = Stepper(2)
    steps.phase = search(+1, code=40, mode=UNIT, above=(41, 7))
    steps.update(-100, 4)
    assert steps.phase.mode == FOUND and steps.phase.below == (40, 8)
    assert steps.pcode == 41
    steps = Stepper(2)
    steps.phase = search(+1, code=40, mode=UNIT, above=(41, 8))
    steps.update(-100, 4)
    assert steps.pcode == 40


def test_adjacent_pair_of_large_counts_stays_open():
    # unit band 4 at setting 2, so a pair must sum to 16 or less
    code_search = search(+1, code=40, mode=UNIT, above=(41, 12))
    code_search.step(10, band=4, pair_limit=16)
    assert code_search.mode == UNIT and code_search.code == 41
    code_search = search(+1, code=40, mode=UNIT, above=(41, 6))
    code_search.step(10, band=4, pair_limit=16)
    assert code_search.mode == FOUND and code_search.code == 41


def test_null_running_into_an_end_closes_on_its_centre():
    code_search = search(+1, code=63, mode=UNIT, below=(57, 6), zero=(58, 62))
    code_search.step(0)
    assert (code_search.mode, code_search.code, code_search.fail) == (FOUND, 60, False)


@pytest.mark.parametrize("count, above, probe", [(10, None, 22), (6, None, 21), (10, (22, 9), 21)])
def test_unit_probe_strides_two_codes_beyond_two_bands(count, above, probe):
    code_search = search(+1, code=20, mode=UNIT, above=above)
    code_search.step(count, band=4, pair_limit=16)
    assert (code_search.mode, code_search.code) == (UNIT, probe)


def test_adjacent_pair_waits_for_a_known_stretch_of_zeros():
    # gain search: a negative count wants a higher code
    code_search = search(-1, code=20, mode=UNIT, above=(21, 6), zero=(22, 24))
    code_search.step(-6, band=4, pair_limit=16)
    assert code_search.mode == UNIT and code_search.code == 21
