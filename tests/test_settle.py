"""Divider settling tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle
from measure import MeasureError

TAU = 2e-3
FINAL = 0.24


def tail(sign=-1.0, stop=0.05, points=20001, start=1e-3):
    """A tap that approaches its level exponentially from 20 % away, beginning at start."""
    time = np.linspace(0.0, stop, points)
    value = FINAL * (1.0 + sign * 0.2 * np.exp(-np.maximum(time - start, 0.0) / TAU))
    return time, value


def schematic_netlist(folder):
    path = folder / "cells.spice"
    path.write_text(".subckt divider VREF T1\nXpk1 T1 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=13\n.ends\n")
    return path


def test_settling_known_answer_from_both_sides():
    for sign in (-1.0, 1.0):
        time, value = tail(sign)
        settle_time, tau = settle.settling(time, value, FINAL, 1e-3)
        assert tau == pytest.approx(TAU, rel=1e-3)
        assert settle_time == pytest.approx(TAU * math.log(200.0), rel=1e-3)


def test_settling_counts_from_power_good():
    time, value = tail(start=0.0)
    settle_time, _ = settle.settling(time, value, FINAL, 2e-3)
    assert settle_time == pytest.approx(TAU * math.log(200.0) - 2e-3, rel=1e-3)


def test_settling_that_never_ends_fails():
    time, value = tail(stop=0.01)
    with pytest.raises(MeasureError):
        settle.settling(time, value, FINAL, 1e-3)
    with pytest.raises(MeasureError):
        settle.settling(time, value, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        settle.settling(time[:1], value[:1], FINAL, 0.0)


def test_settled_record_gives_zero():
    time = np.linspace(0.0, 0.01, 101)
    assert settle.settling(time, np.full(time.size, FINAL), FINAL, 1e-3) == (0.0, 0.0)


def test_start_needed_takes_the_larger_in_both_orders():
    period = 10e-6
    edges, six, needed = settle.start_needed(3e-3, 1e-4, period)
    assert (edges, needed) == (pytest.approx(300.0), 300)
    assert six == pytest.approx(60.0)
    edges, six, needed = settle.start_needed(1e-3, 1e-3, period)
    assert (six, needed) == (pytest.approx(600.0), 600)
    with pytest.raises(MeasureError):
        settle.start_needed(1e-3, 1e-3, 0.0)


def test_controller_start_is_read(tmp_path):
    assert settle.controller_start() >= 1
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(parameter int SETTLE = 16, parameter int START     = 768) ();\nendmodule\n")
    assert settle.controller_start(rtl) == 768
    rtl.write_text("module m #(parameter int SETTLE = 16) ();\nendmodule\n")
    with pytest.raises(MeasureError):
        settle.controller_start(rtl)
    with pytest.raises(MeasureError):
        settle.controller_start(tmp_path / "missing.sv")


def test_deck_holds_every_cell_and_resets_every_pocket(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic_netlist(tmp_path)))
    text = settle.deck(0.06)
    assert text.startswith("* ")
    for ring in (1, 2):
        for cell in (1, 2, 3):
            assert f"xcell{ring}{cell} vdda 0 vdda " in text
            assert f"altermod xcell{ring}{cell}.xpk:diodeint rs=0" in text
    assert text.count("altermod xcore.xdiv.xpk") == 50
    assert text.index("altermod") < text.index("\nop\n") < text.index("\ntran ")
