from pathlib import Path

import pytest

from ridal import spice


def corner(folder):
    return spice.Corner(name="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wire=1, ratio=16,
                        header=Path(folder / "header.spice"), netlist=Path(folder / "cells.spice"), folder=folder)


def fake_ngspice(answers, decks):
    """An ngspice stand-in that records each deck and answers with the next log text."""
    class Process:
        returncode = 0

    def run(deck, log, folder):
        decks.append(Path(deck).read_text())
        text = answers.pop(0)
        log.write_text(text)
        return Process(), text, 1.5
    return run


FAILED = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
PASSED = "Accepted timepoints = 10\nTotal analysis time (seconds) = 2.0\n"


def test_point_retried_with_noopiter_then_a_coarser_shunt(tmp_path, monkeypatch):
    print("operating point: noopiter first, then 10 Gohm in place of 1 Tohm")
    decks = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice([FAILED, FAILED, PASSED], decks))
    result = spice.run("chain", "vdd vdd 0 0.7\n.options method=trap rshunt=1e12\n.tran 1p 1n\n", corner(tmp_path))
    assert len(decks) == 3
    assert "rshunt=1e12" in decks[0] and ".options noopiter" not in decks[0]
    assert "rshunt=1e12" in decks[1] and ".options noopiter" in decks[1]
    assert "rshunt=1e10" in decks[2] and "rshunt=1e12" not in decks[2] and ".options noopiter" not in decks[2]
    assert result.steps == 10 and result.own_cpu_s == pytest.approx(4.5)
    assert (tmp_path / "chain.opfail.log").exists() and (tmp_path / "chain.opfail1e12.log").exists()


def test_point_without_a_fine_shunt_is_not_retried_with_one(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice([FAILED, FAILED], decks))
    with pytest.raises(spice.SimulationError, match="Transient op failed"):
        spice.run("deck", "vdd vdd 0 0.7\n.options rshunt=1e9\n.tran 1p 1n\n", corner(tmp_path))
    assert len(decks) == 2 and "rshunt=1e10" not in decks[1]


def test_failure_with_the_coarser_shunt_still_fails(tmp_path, monkeypatch):
    decks = []
    answer = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice([answer, answer], decks))
    with pytest.raises(spice.SimulationError, match="operating point"):
        spice.run("op", "vdd vdd 0 0.7\n.options rshunt=1e12\n.op\n", corner(tmp_path))
    assert len(decks) == 2 and "rshunt=1e10" in decks[1]


def test_cold_corner_starts_with_the_coarser_shunt(tmp_path):
    warm, cold = corner(tmp_path), corner(tmp_path)
    cold.temp = -40
    assert spice.shunt(warm) == "rshunt=1e12" and spice.shunt(cold) == "rshunt=1e10"
    hot = corner(tmp_path)
    hot.temp = 125
    assert spice.shunt(hot) == "rshunt=1e12"
