# ==============================================================================
# test_signdet.py  Decision check of the sign detector
# ==============================================================================
import numpy as np
import pytest

from gopiq import signdet

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# check_decisions
# ------------------------------------------------------------------------------
def test_known_answer():
    sampled = [0.010, -0.010, 0.001, -0.003, 0.0025]
    decided = [1, 0, 0, 1, 1]
    assert signdet.check_decisions(sampled, decided) == (1, 4)


def test_inverted_decisions_are_all_errors():
    sampled = np.array([0.05, -0.02, 0.003, -0.004])
    right = (sampled > 0).astype(int)
    assert signdet.check_decisions(sampled, right) == (0, 4)
    assert signdet.check_decisions(sampled, 1 - right) == (4, 4)


def test_bound_excludes_small_inputs():
    sampled = [0.0019, -0.0019, 0.0021]
    assert signdet.check_decisions(sampled, [0, 1, 1]) == (0, 1)
    assert signdet.check_decisions(sampled, [0, 1, 1], bound=1e-3) == (2, 3)


def test_unsettled_counts_only_when_checked():
    sampled = [0.01, 0.001]
    unsettled = signdet.UNSETTLED
    assert signdet.check_decisions(sampled, [unsettled, unsettled]) == (1, 1)


def test_two_dimensional_arrays():
    sampled = np.array([[0.1, -0.1, 0.05, 0.05], [-0.1, 0.1, 0.0, -0.1]])
    decided = np.array([[1, 0, 1, 0], [0, 1, 1, 1]])
    assert signdet.check_decisions(sampled, decided) == (2, 7)


@pytest.mark.parametrize("sampled, decided", [
    ([0.1, 0.2], [1]),
    ([], []),
    ([np.nan], [1]),
    ([0.1], [2]),
])
def test_bad_input_raises(sampled, decided):
    with pytest.raises(ValueError):
        signdet.check_decisions(sampled, decided)


# ------------------------------------------------------------------------------
# logic_levels
# ------------------------------------------------------------------------------
def test_logic_levels():
    levels = signdet.logic_levels([1.79, 0.01, 0.9, 1.5, 0.3], 1.8)
    assert levels.tolist() == [1, 0, signdet.UNSETTLED, 1, 0]


def test_logic_levels_follow_the_supply():
    assert signdet.logic_levels([1.4], 1.62).tolist() == [1]
    assert signdet.logic_levels([1.4], 1.98).tolist() == [signdet.UNSETTLED]


# ------------------------------------------------------------------------------
# read_samples and summarize
# ------------------------------------------------------------------------------
def test_read_and_summarize_case():
    data = signdet.read_samples(CASES / "signdet_samples.txt")
    assert data["vdd"] == pytest.approx(1.8)
    assert data["sampled"].shape == (4, 4)
    assert data["sampled"][1, 0] == pytest.approx(-0.0927)
    figures = signdet.summarize(data)
    # row 3 has a wrong sdiff and row 4 an si that changed before the next edge
    assert figures == {"decision_errors": 1, "checked": 15, "hold_errors": 1}


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        signdet.read_samples(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "# vdd 1.8\n",
    "1 2e-7 0.1 0.1 0.1 0 1.8 1.8 1.8 0 1.8 1.8 1.8 0\n",
    "# vdd 1.8\n1 2e-7 0.1 0.1 0.1 0 1.8 1.8 1.8\n",
    "# vdd 1.8\n1 2e-7 0.1 0.1 0.1 0 1.8 1.8 1.8 0 1.8 1.8 1.8 x\n",
    "# vdd 1.8\n2 2e-7 0.1 0.1 0.1 0 1.8 1.8 1.8 0 1.8 1.8 1.8 0\n",
    "# vdd 1.8\n1 2e-7 0.1 0.1 0.1 0 1.8 1.8 1.8 0 1.8 1.8 1.8 0\nmeas_failed 2\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        signdet.read_samples(path)


def test_main_wants_32_samples(tmp_path, capsys):
    with pytest.raises(ValueError):
        signdet.main([str(CASES / "signdet_samples.txt"), "--planned", "15"])
    assert "decision_errors" not in capsys.readouterr().out


def test_main_prints_figures_of_a_full_plan(capsys):
    assert signdet.main([str(CASES / "signdet_samples.txt"), "--samples", "4", "--planned", "15"]) == 0
    out = capsys.readouterr().out
    assert "decision_errors = 1" in out
    assert "checked = 15" in out


def test_main_fails_when_fewer_are_checked_than_planned(capsys):
    # one planned decision fell under the bound: the run must fail, not pass
    with pytest.raises(ValueError, match="15 decisions checked, the pattern plans 16"):
        signdet.main([str(CASES / "signdet_samples.txt"), "--samples", "4", "--planned", "16"])


def test_main_needs_the_plan():
    with pytest.raises(SystemExit):
        signdet.main([str(CASES / "signdet_samples.txt"), "--samples", "4"])
