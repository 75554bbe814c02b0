# ==============================================================================
# test_blocks.py  Tests of the block runs' deck runner
# ==============================================================================
import os
import time

import pytest

from gopiq import blocks

# A divider whose output is known, and a slow deck that sleeps in its
# control section, so that two runs side by side must overlap to finish in
# less than the sum of their times.
DIVIDER = """divider
v1 a 0 @VOLTS@
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""
SLOW = """slow
v1 a 0 1
r1 a 0 1k
.control
shell sleep 2
op
print v(a)
.endc
.end
"""
BROKEN = """broken
v1 a 0 1
r1 a 0 1k
.control
tran 1n 10n
bogus_command_that_ngspice_lacks
.endc
.end
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """A project root with its own benches folder."""
    (tmp_path / "benches").mkdir()
    for name, text in (("divider", DIVIDER), ("slow", SLOW), ("broken", BROKEN)):
        (tmp_path / "benches" / f"{name}.sp").write_text(text)
    monkeypatch.setattr(blocks, "ROOT", str(tmp_path))
    return tmp_path


def folder(root, name):
    path = root / "runs" / name
    path.mkdir(parents=True)
    return str(path)


def printed(text, vector):
    for line in text.splitlines():
        if line.strip().startswith(vector):
            return float(line.split("=")[1])
    raise AssertionError(f"{vector} not printed")


def test_runs_come_back_in_job_order(decks):
    texts = blocks.run_decks([("divider", folder(decks, "a"), {"VOLTS": 4}),
                              ("divider", folder(decks, "b"), {"VOLTS": 2})], "h", "n")
    assert printed(texts[0], "v(b)") == pytest.approx(3.0)
    assert printed(texts[1], "v(b)") == pytest.approx(1.5)


def test_runs_overlap(decks):
    started = time.monotonic()
    blocks.run_decks([("slow", folder(decks, name), None) for name in "abc"], "h", "n")
    assert time.monotonic() - started < 5.5


def test_a_failed_run_raises_after_the_others_ended(decks):
    slow_folder = folder(decks, "slow")
    with pytest.raises(RuntimeError, match="broken"):
        blocks.run_decks([("broken", folder(decks, "broken"), None), ("slow", slow_folder, None)], "h", "n")
    with open(os.path.join(slow_folder, "slow.log")) as handle:
        assert printed(handle.read(), "v(a)") == pytest.approx(1.0)


def test_a_placeholder_left_stops_the_runs_already_started(decks):
    started = time.monotonic()
    with pytest.raises(RuntimeError, match="placeholders left"):
        blocks.run_decks([("slow", folder(decks, "slow"), None), ("divider", folder(decks, "d"), None)], "h", "n")
    assert time.monotonic() - started < 1.5


# ------------------------------------------------------------------------------
# Runs kept for reuse
# ------------------------------------------------------------------------------
# A deck that includes a netlist named by @NETLIST@, as the block decks do.
INCLUDING = """including
.include @NETLIST@
v1 a 0 2
xd a b half
.control
op
print v(b)
.endc
.end
"""
HALF = """* the cells of bench %s
.subckt half a b
r1 a b %s
r2 b 0 1k
.ends
"""


@pytest.fixture
def including(decks):
    (decks / "benches" / "including.sp").write_text(INCLUDING)
    return decks


def netlist(root, name, bench, ohms):
    path = root / "runs" / f"{name}.spice"
    path.parent.mkdir(exist_ok=True)
    path.write_text(HALF % (bench, ohms))
    return str(path)


def run_including(root, name, net):
    run_folder = folder(root, name)
    text = blocks.run_decks([("including", run_folder, None)], "h", net)[0]
    return run_folder, text


def test_a_run_with_the_same_inputs_is_copied_not_simulated(including, capsys):
    first, text_a = run_including(including, "a", netlist(including, "na", "model", "1k"))
    assert not os.path.exists(os.path.join(first, "reused.txt"))
    # the netlists differ only in their comment line, as signoff's do
    second, text_b = run_including(including, "b", netlist(including, "nb", "calibration", "1k"))
    assert printed(text_b, "v(b)") == pytest.approx(1.0)
    assert text_b == text_a
    with open(os.path.join(second, "reused.txt")) as handle:
        assert first in handle.read()
    assert "was not simulated again" in capsys.readouterr().out


def test_a_changed_netlist_is_simulated(including):
    run_including(including, "a", netlist(including, "na", "model", "1k"))
    second, text = run_including(including, "b", netlist(including, "nb", "model", "3k"))
    assert printed(text, "v(b)") == pytest.approx(0.5)
    assert not os.path.exists(os.path.join(second, "reused.txt"))


def test_a_changed_deck_value_is_simulated(decks):
    blocks.run_decks([("divider", folder(decks, "a"), {"VOLTS": 4})], "h", "n")
    text = blocks.run_decks([("divider", folder(decks, "b"), {"VOLTS": 8})], "h", "n")[0]
    assert printed(text, "v(b)") == pytest.approx(6.0)


def test_a_failed_run_is_not_kept(decks):
    for name in ("a", "b"):
        with pytest.raises(RuntimeError, match="broken"):
            blocks.run_decks([("broken", folder(decks, name), None)], "h", "n")
    store = blocks.store_folder()
    assert not os.path.isdir(store) or not os.listdir(store)


def test_a_missing_include_fails_before_the_run(including):
    with pytest.raises(RuntimeError, match="can't be read"):
        run_including(including, "a", str(including / "runs" / "absent.spice"))
