"""Tests of the divider range search"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div
import spice


def chain_up_to(top):
    tried = []

    def divides(run, fin):
        tried.append(fin)
        return fin <= top
    return divides, tried


def test_search_steps_up_while_the_chain_divides():
    divides, tried = chain_up_to(8.9e9)
    assert div.search_ratio(8e9, divides) == pytest.approx(1.05 ** 2)
    assert tried == pytest.approx([8e9, 8.4e9, 8.82e9, 9.261e9])


def test_search_steps_down_until_the_chain_divides():
    divides, tried = chain_up_to(7.3e9)
    assert div.search_ratio(8e9, divides) == pytest.approx(1.05 ** -2)
    assert len(tried) == 3


def test_search_gives_an_upper_bound_when_nothing_divides():
    divides, tried = chain_up_to(1e9)
    assert div.search_ratio(8e9, divides, runs=3) == pytest.approx(1.05 ** -3)
    assert len(tried) == 3


def test_stalled_chain_reads_as_not_dividing(monkeypatch):
    def stalled(name, fin, amp):
        raise spice.SimulationError("deck failed (exit 1):\nError: no such vector edge3")
    monkeypatch.setattr(div, "chain", stalled)
    assert div.works("x", 8e9, 0.3) is False

    def stalled_late(name, fin, amp):
        raise spice.SimulationError("deck failed (exit 0):\nError: &i_d8_ma: no such variable.")
    monkeypatch.setattr(div, "chain", stalled_late)
    assert div.works("x", 8e9, 0.3) is False


def test_missing_netlist_is_not_a_stall(monkeypatch):
    def broken(name, fin, amp):
        raise spice.SimulationError("deck failed (exit 1):\nError: Could not find include file x.spice\n"
                                    "ERROR: fatal error in ngspice, exit(1)")
    monkeypatch.setattr(div, "chain", broken)
    with pytest.raises(spice.SimulationError):
        div.works("x", 8e9, 0.3)
