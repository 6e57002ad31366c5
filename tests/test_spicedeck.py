from pathlib import Path

import pytest

import spicedeck
from spicedeck import SimulationError, compose, inline


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_inline_reads_includes_and_drops_given_cells(tmp_path):
    write(tmp_path, "leaf.spice", ".subckt leaf a b\nR1 a b 1k\n.ends\n")
    write(tmp_path, "top.spice", ".include ./leaf.spice\n.subckt top a\nXleaf a 0 leaf\n.ends top\n")
    deck = write(tmp_path, "deck.sp", "title\n.include top.spice\n.model m d_cosim simulation=\"$ROOT/build/x.so\"\n")
    text = inline(deck, frozenset({"leaf"}))
    assert ".subckt top a" in text and "Xleaf a 0 leaf" in text
    assert ".subckt leaf" not in text and "R1 a b" not in text
    assert f'simulation="{spicedeck.ROOT}/build/x.so"' in text


def test_inline_refuses_a_loop(tmp_path):
    write(tmp_path, "a.sp", ".include b.sp\n")
    write(tmp_path, "b.sp", ".include a.sp\n")
    with pytest.raises(SimulationError):
        inline(tmp_path / "a.sp")


def test_compose_sets_parameters_in_place(tmp_path, monkeypatch):
    netlist = write(tmp_path, "cells.spice", ".subckt leaf a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = write(tmp_path, "deck.sp", "title\n.param lsb=1m offset_lsb=0\nV1 a 0 {offset_lsb*lsb}\n.end\n")
    text = compose(deck, {"offset_lsb": -0.375})
    lines = text.split("\n")
    assert lines[0] == "title" and lines[1].startswith(".include") and lines[2].startswith(".include")
    assert ".param lsb=1m offset_lsb=-0.375" in text
    assert text.count(".end\n") == 1


def test_compose_refuses_an_unknown_parameter(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, "cells.spice", "")))
    deck = write(tmp_path, "deck.sp", "title\n.param noise=0\n")
    with pytest.raises(SimulationError):
        compose(deck, {"phase": 1})


def test_compose_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        compose(write(tmp_path, "deck.sp", "title\n"))


def test_compose_replaces_a_control_setting(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, "cells.spice", "")))
    deck = write(tmp_path, "deck.sp", "title\n.control\nset inputs = ( -1.2 0 1.2 )\nset other = ( 1 )\n.endc\n")
    text = compose(deck, settings={"inputs": "( -1.2 1.2 )"})
    assert "set inputs = ( -1.2 1.2 )" in text and "set other = ( 1 )" in text
    with pytest.raises(SimulationError):
        compose(deck, settings={"missing": "( 1 )"})


def test_a_transient_operating_point_is_an_error():
    log = (Path(__file__).parent / "cases" / "idle_fallback.log").read_text()
    assert spicedeck.ERROR.search(log)


def test_gmin_stepping_that_converges_is_not_an_error():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ncode_0 = 5.3e+02\n"
    assert not spicedeck.ERROR.search(log)
