"""Tests of the output-stage attempt netlists."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gain_attempts  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def amplifier():
    with open(os.path.join(ROOT, "circuits", "ncm_amplifier.sp")) as handle:
        return handle.read()


def test_only_the_output_stage_units_change():
    before = amplifier().splitlines()
    after = gain_attempts.resized(amplifier(), (8, 4), (6, 3)).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 18
    assert all(new.split()[0].startswith(("xm8_", "xm9_", "xm10_")) for _, new in changed)
    assert "xm9_r1 OUT gate8_r foot9_r VSS sg13_lv_nmos w=8u l=4u" in after[[n.split()[0] if n.strip() else "" for n in after].index("xm9_r1")]
    assert " w=6u l=3u " in next(line for line in after if line.startswith("xm10_o1 "))


def test_a_netlist_without_the_units_fails():
    with pytest.raises(RuntimeError, match="resized 0 devices"):
        gain_attempts.resized("* empty\n.subckt x a b\n.ends x\n", (8, 4), (8, 3))
