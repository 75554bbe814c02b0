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
