# ==============================================================================
# test_extract.py  Netlist rewrite of the merged extraction
# ==============================================================================
import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
SPEC = importlib.util.spec_from_file_location("extract", os.path.join(HERE, "..", "layout", "extract.py"))
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

FLAT = os.path.join(HERE, "cases", "extract_flat.spice")
PORTS = ["vdd", "vss", "inp", "inn", "out"]


def rewritten():
    with open(FLAT) as handle:
        return extract.rewrite(handle.read(), "cell", PORTS).splitlines()


def test_ports_in_schematic_order():
    assert rewritten()[1] == ".subckt cell vdd vss inp inn out"


def test_merged_fingers_carry_mult():
    pair = next(line for line in rewritten() if line.startswith("X0 "))
    assert pair.endswith("w=1 l=0.15 m=640 mult=640")
    assert "M=640" not in pair


def test_single_device_and_capacitors_unchanged():
    lines = rewritten()
    assert next(line for line in lines if line.startswith("X1 ")).endswith("w=1 l=0.5")
    assert "C0 out vss 12.5f" in lines
    assert "C1 inp a_12_34# 0.8f" in lines


def test_mim_units_take_m_alone():
    caps = next(line for line in rewritten() if line.startswith("X2 "))
    assert caps.endswith("m=7") and "mult" not in caps


def test_shorted_dummies_left_out():
    lines = rewritten()
    assert not any(line.startswith(("X3 ", "X4 ")) for line in lines)
    assert sum(line.startswith("X") for line in lines) == 3


def test_unlabelled_port_fails():
    with open(FLAT) as handle:
        text = handle.read()
    with pytest.raises(extract.ExtractError, match="ibias"):
        extract.rewrite(text, "cell", PORTS + ["ibias"])


def test_missing_subckt_fails():
    with pytest.raises(extract.ExtractError):
        extract.rewrite("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "cell", ["a"])


def test_schematic_ports_read_across_continuations():
    assert extract.schematic_ports("gopiq_gaintrim") == [
        "vdd", "vss", "inp", "inn", "outp", "outn", "g5", "g4", "g3", "g2", "g1", "g0"]
