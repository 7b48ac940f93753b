"""Short tests of the gate bench's reading (benches/gates.py)."""
import pytest

from benches.gates import BRANCHES, deck, devices, shares
from benches.measure import MeasureError


def printout(ic=5e-9, iload=20e-9, gates=None):
    gates = gates or {}
    lines = [f'"branch ic {ic:g}"', f"branch iload {iload:g}"]
    for branch in BRANCHES:
        lines.append(f"gate {branch} 4 {gates.get(branch, 1e-12):g}")
    return "\n".join(["Note: some ngspice chatter"] + lines) + "\n"


def test_each_share_against_its_own_branch():
    table = shares(printout(gates={"n4": 100e-12, "load": 600e-12, "n1": 50e-12}))
    assert table["n4"][2] == pytest.approx(1.0)      # 100 pA of 2 I_C = 10 nA
    assert table["load"][2] == pytest.approx(3.0)    # 600 pA of the 20 nA load
    assert table["n1"][2] == pytest.approx(1.0)      # 50 pA of I_C
    assert table["n2"][1] == pytest.approx(1e-12) and table["n2"][0] == 4


def test_a_missing_branch_or_current_fails():
    text = printout().replace("gate n3 4 1e-12\n", "")
    with pytest.raises(MeasureError, match="n3"):
        shares(text)
    with pytest.raises(MeasureError, match="iload"):
        shares(printout().replace("branch iload", "branch lload"))


def test_a_dead_core_fails():
    with pytest.raises(MeasureError):
        shares(printout(ic=0.0))


def test_every_branch_finds_its_devices():
    for groups, _ in BRANCHES.values():
        for _, cell, pattern in groups:
            assert devices(cell, pattern)
    with pytest.raises(MeasureError):
        devices("madtrim_pair", r"xnothing")


def test_the_deck_reads_each_device_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = deck(1.2)
    assert text.count("xpair.xn4a.nsg13_lv_nmos[igs]") == 1
    assert text.count("xload.xf0.nsg13_lv_nmos[igb]") == 1
    assert 'echo "gate load' in text
