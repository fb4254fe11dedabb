"""CFC trim search tests"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cfc_trim
from cfc_trim import (best_code, check_operating_point, count_steps, extra_clock_edges, fitted_lsb, flat_steps,
                      guess_code, trim_sources, window_ratios)
from measure import MeasureError

LSB = 0.004
LEVEL = 0.188


def ratio_at(code, best=21.3):
    return math.exp(-LSB * (code - best))


def ramps(periods, stop, points=400001, phase=0.3):
    """A timing-capacitor sawtooth from 0 to 0.376 V whose period follows (start time, period) segments."""
    time = np.linspace(0.0, stop, points)
    rate = np.empty(time.size)
    for start, period in periods:
        rate[time >= start] = 1.0 / period
    cycles = phase + np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    return time, 0.376 * (cycles % 1.0)


def clocks(period1, period2, stop):
    time, ring1 = ramps([(0.0, period1)], stop)
    _, ring2 = ramps([(0.0, period2)], stop)
    return {"time": time, "ring1": ring1, "ring2": ring2,
            "clk1": 1.8 * (ring1 > LEVEL), "clk2": 1.8 * (ring2 > LEVEL)}


def schematic_netlist(folder):
    path = folder / "cells.spice"
    path.write_text(".subckt divider VREF T1\nXpk1 T1 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=13\n.ends\n")
    return path


def test_window_ratios_known_answer_both_orders():
    print("test: window ratios")
    schedule = [(0.0, 16), (0.5e-3, 20)]
    time, ring1 = ramps([(0.0, 50e-6)], 1e-3)
    _, ring2 = ramps([(0.0, 49e-6), (0.5e-3, 51e-6)], 1e-3)
    table = {"time": time, "ring1": ring1, "ring2": ring2}
    found = window_ratios(table, schedule, 1e-3, LEVEL)
    assert found[16][0] == pytest.approx(50 / 49, rel=1e-3)
    assert found[20][0] == pytest.approx(50 / 51, rel=1e-3)
    assert found[16][1:] == pytest.approx((50e-6, 49e-6), rel=1e-3)
    swapped = {"time": time, "ring1": ring2, "ring2": ring1}
    assert window_ratios(swapped, schedule, 1e-3, LEVEL)[16][0] == pytest.approx(49 / 50, rel=1e-3)


def test_short_window_fails():
    table = clocks(50e-6, 49e-6, 1e-3)
    with pytest.raises(MeasureError):
        window_ratios(table, [(0.0, 16), (0.12e-3, 20)], 1e-3, LEVEL)



def test_extra_clock_edges_counts_second_edges():
    table = clocks(50e-6, 49e-6, 1e-3)
    assert extra_clock_edges(table, 0.9, LEVEL) == 0
    doubled = dict(table)
    # a second edge about 1 us after every clk2 edge
    fraction = (0.3 + table["time"] / 49e-6) % 1.0
    doubled["clk2"] = table["clk2"] * ~((fraction > 0.51) & (fraction < 0.52))
    assert extra_clock_edges(doubled, 0.9, LEVEL) > 15


def test_guess_code_sign_and_clamp():
    # CFC2 too fast (T1/T2 above 1) needs more capacitance, a higher code
    assert guess_code(ratio_at(16), LSB) == 21
    assert guess_code(ratio_at(16, best=12.2), LSB) == 12
    assert guess_code(ratio_at(16, best=40), LSB) == 29
    assert guess_code(ratio_at(16, best=-9), LSB) == 2
    # a coarser step of the corner moves the guess less
    assert guess_code(ratio_at(16), 2 * LSB) == 19


def test_bench_estimates_follow_the_corner(tmp_path):
    print("test: period and step estimates by corner")
    slow = cfc_trim.Bench(tmp_path, 1.62, 0.4)
    fast = cfc_trim.Bench(tmp_path, 1.98, 0.4)
    assert (slow.lsb, fast.lsb) == (cfc_trim.DESIGN_LSB[1.62], cfc_trim.DESIGN_LSB[1.98])
    assert slow.period_charge > fast.period_charge
    with pytest.raises(MeasureError):
        cfc_trim.Bench(tmp_path, 1.7, 0.4)


def test_best_code_and_lsb():
    ratios = {code: ratio_at(code) for code in range(19, 24)}
    assert best_code(ratios) == 21
    assert best_code(dict(reversed(list(ratios.items())))) == 21
    assert fitted_lsb(ratios, 21) == pytest.approx(100 * (math.exp(LSB) - 1), rel=1e-6)
    with pytest.raises(MeasureError):
        best_code({})
    with pytest.raises(MeasureError):
        fitted_lsb({21: 1.0, 22: 0.99}, 21)


def test_steps_even_flat_and_reversed():
    ratios = {code: ratio_at(code) for code in range(19, 24)}
    codes, counts, steps = count_steps(ratios, 21)
    assert codes == [19, 20, 21, 22, 23]
    assert steps == pytest.approx([-1024 * LSB] * 4, rel=0.01)
    lsb_pct = 100 * LSB
    assert flat_steps(steps, lsb_pct) == 0

    # a locked pair holds one count over two codes
    locked = dict(ratios)
    locked[22] = locked[21]
    assert flat_steps(count_steps(locked, 21)[2], lsb_pct) == 2

    # a reversed bank steps the wrong way
    reversed_bank = {code: 1.0 / ratio for code, ratio in ratios.items()}
    assert flat_steps(count_steps(reversed_bank, 21)[2], lsb_pct) == 4
    with pytest.raises(MeasureError):
        count_steps({21: 1.0, 22: 0.99}, 21)


def test_operating_point_check():
    check_operating_point(0.376, 1e-9, 3.8e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.376 * 0.94, 1e-9, 3.8e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.376, 3.8e-9, 1e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.376, -1e-9, 3.8e-9, 0.4)


def test_trim_sources_hold_each_code():
    text = trim_sources([(0.0, 16), (1e-3, 17), (2e-3, 15)])
    lines = text.splitlines()
    assert len(lines) == 10
    # bit 4 is high, then falls at 15 (01111)
    assert lines[8] == "vtrim4 trim_drive4 0 pwl(0 {vdd*1} 0.002 {vdd*1} 0.00200002 {vdd*0})"
    # bit 0 rises at 17 and stays high at 15
    assert lines[0] == "vtrim0 trim_drive0 0 pwl(0 {vdd*0} 0.001 {vdd*0} 0.00100002 {vdd*1})"
    assert "rtrim3 trim_drive3 trim3 1k" in lines
    with pytest.raises(MeasureError):
        trim_sources([(1e-3, 16)])


def test_pocket_resets_name_every_pocket_once():
    print("test: pocket resets")
    lines = cfc_trim.pocket_resets().splitlines()
    assert len(lines) == 73 == len(set(lines))
    assert "altermod xcore.xdiv.xpk1:diodeint rs=0" in lines
    assert "altermod xcore.xdiv.xpk50:diodeint rs=0" in lines
    assert "altermod xcore.xstv.xpk16:diodeint rs=0" in lines
    assert "altermod xcore.xatv.xpk1:diodeint rs=0" in lines
    assert "altermod xcfc2.xring.xcell3.xpk:diodeint rs=0" in lines
    assert not any("xpk0" in line or "xdiv.xpk51" in line or "xstv.xpk17" in line for line in lines)


def test_decks_reset_pockets_first_and_solve_apart(monkeypatch, tmp_path):
    print("test: decks")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic_netlist(tmp_path)))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    operating = cfc_trim.deck([(0.0, 16)], 0, 0, transient=False)
    transient = cfc_trim.deck([(0.0, 16)], 1e-3, 1e-6)
    for text in (operating, transient):
        body = text.split(".control\n", 1)[1]
        first_analysis = min(body.find(word) for word in ("\nop", "\ntran") if body.find(word) >= 0)
        assert body.find("altermod") < first_analysis
        assert body.count("altermod") == 73
    # KLU fails the operating point, so only the transients use it
    assert ".options klu" not in operating and ".options klu" in transient
    # the operating point is read from the start of a 2 ns transient from the kicked state
    assert "\ntran 1n 2n\n" in operating and "\nop\n" not in transient




def test_run_passes_its_deck_options_and_step_limit(monkeypatch, tmp_path):
    print("test: a run without KLU, with a stopped ring and 400 steps a period")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic_netlist(tmp_path)))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    decks = []

    def stop(folder, name, text):
        decks.append(text)
        raise MeasureError("stopped before ngspice")

    monkeypatch.setattr(cfc_trim, "simulate", stop)
    bench = cfc_trim.Bench(tmp_path, 1.8, 0.4)
    bench.period = 1e-4
    for klu in (True, False):
        with pytest.raises(MeasureError):
            bench.run("lone", [16], start=2, hold=9, steps=400, klu=klu, stopped=("xcfc1",))
    with_klu, without = decks
    assert ".options klu" in with_klu and ".options klu" not in without
    assert "\ntran 2.5e-07 0.0011 0 2.5e-07\n" in without
    assert "vdda vdda out1 cfc_k4" in without


def test_transient_deck_kicks_both_rings_and_saves_their_capacitors(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic_netlist(tmp_path)))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = cfc_trim.deck([(0.0, 16), (1e-3, 17)], 2e-3, 1e-6)
    for ring in ("xcfc1", "xcfc2"):
        assert f"v({ring}.o1)={{vdd}}" in text and f"v({ring}.c1)=0.45" in text and f"v({ring}.c3)=0.1" in text
    assert "wrdata run.dat v(clk1) v(clk2) v(xcfc1.c1) v(xcfc2.c1)" in text
    assert "xcfc1 vdda 0 i1 bias1 bias2 cal 0 0 0 0 vdda vref2 out1 cfc" in text
    assert "xcfc2 vdda 0 i2 bias2 bias2 0 trim0 trim1 trim2 trim3 trim4 vref2 out2 cfc" in text


class MovingBench:
    """A bench whose T1/T2 reaches 1 at code 15, far from a first guess of 6."""

    def __init__(self):
        self.period = 1e-3
        self.lsb = LSB
        self.windows = []

    def ratios(self, name, codes):
        self.windows.append(list(codes))
        return {code: (ratio_at(code, best=15.2), 1.1e-3, 1.1e-3 / ratio_at(code, best=15.2)) for code in codes}

    def untrimmed(self):
        return self.ratios("untrimmed0", [cfc_trim.UNTRIMMED])


def test_search_follows_a_moving_best_code(monkeypatch):
    monkeypatch.setattr(cfc_trim, "guess_code", lambda ratio, lsb: 6)
    bench = MovingBench()
    ratios, periods, lsb, best = cfc_trim.search(bench)
    assert best == 15
    assert all(code in ratios for code in range(13, 18))
    assert bench.windows == [[cfc_trim.UNTRIMMED], [4, 5, 6, 7, 8], [14, 15, 17, 18], [13]]


def test_search_runs_the_untrimmed_code_once(monkeypatch):
    print("test: a guess of 15 leaves code 16 out of the second run")
    monkeypatch.setattr(cfc_trim, "guess_code", lambda ratio, lsb: 15)
    bench = MovingBench()
    ratios, periods, lsb, best = cfc_trim.search(bench)
    assert best == 15
    assert bench.windows == [[cfc_trim.UNTRIMMED], [13, 14, 15, 17]]
    assert all(code in ratios for code in range(13, 18))


def test_core_separator_follows_the_netlist(tmp_path):
    print("test: pocket paths in the schematic and in the flat extraction")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt sensor_core VREF VDDA VSS I1 I2 VREF2\nxdiv_xpk1 vss VDDA pw2dn area=10 perim=13\n.ends\n")
    assert cfc_trim.core_separator(str(flat)) == "_"
    assert cfc_trim.core_separator(str(schematic_netlist(tmp_path))) == "."
    lines = cfc_trim.pocket_resets(separator="_").splitlines()
    assert "altermod xcore.xdiv_xpk50:diodeint rs=0" in lines
    assert "altermod xcore.xatv_xpk1:diodeint rs=0" in lines
    assert "altermod xcfc1.xring.xcell1.xpk:diodeint rs=0" in lines


def test_core_separator_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        cfc_trim.core_separator(str(tmp_path / "missing.spice"))


def fake_ngspice(folder, klu_fails=True, default_fails=False):
    """An ngspice stand-in on PATH whose operating point fails under KLU, on the default solver, or neither."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"""#!/bin/sh
if grep -q '^.options klu' deck.sp; then fails={int(klu_fails)}; else fails={int(default_fails)}; fi
if [ $fails = 1 ]; then echo 'Note: Transient op started' >&2; sleep 30; fi
echo 'v(vref2) = 0.376'
""")
    script.chmod(0o755)
    return f"{script.parent}:{os.environ['PATH']}"


def test_simulate_reruns_a_failed_klu_operating_point(monkeypatch, tmp_path):
    print("test: a transient operating point under KLU is run again on the default solver")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path))
    run, log = cfc_trim.simulate(tmp_path, "untrimmed", "* deck\n.options klu\n.end\n")
    assert "v(vref2) = 0.376" in log
    assert ".options klu" not in (run / "deck.sp").read_text()


def test_simulate_reruns_a_failed_default_operating_point_on_klu(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, klu_fails=False, default_fails=True))
    run, log = cfc_trim.simulate(tmp_path, "op", "* deck\n.end\n")
    assert "v(vref2) = 0.376" in log
    assert (run / "deck.sp").read_text().startswith("* deck\n.options klu\n")


def test_simulate_fails_when_both_solvers_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, default_fails=True))
    with pytest.raises(MeasureError):
        cfc_trim.simulate(tmp_path, "untrimmed", "* deck\n.options klu\n.end\n")
    with pytest.raises(MeasureError):
        cfc_trim.simulate(tmp_path, "op", "* deck\n.end\n")


def sized_bench(monkeypatch, tmp_path, period1, period2, vdd=1.98):
    """A bench whose rings run at fixed periods, and whose runs last as long as the bench sizes them."""
    bench = cfc_trim.Bench(tmp_path, vdd, 0.4)
    bench.period = 1e-6
    runs = []

    def run(name, codes, **options):
        stop = (cfc_trim.START_PERIODS + cfc_trim.HOLD_PERIODS) * bench.period
        runs.append((name, stop))
        table = clocks(period1, period2, stop)
        return table, [(cfc_trim.START_PERIODS * bench.period, codes[0])], stop

    monkeypatch.setattr(bench, "run", run)
    return bench, runs


def test_untrimmed_run_is_sized_again_from_its_periods(monkeypatch, tmp_path):
    print("test: periods three times the estimate are run again at the measured period")
    bench, runs = sized_bench(monkeypatch, tmp_path, 3.0e-6, 3.3e-6)
    found = bench.untrimmed()
    assert [name for name, _ in runs] == ["untrimmed0", "untrimmed1"]
    assert bench.period == pytest.approx(1.1 * 3.3e-6, rel=0.01)
    ratio, period1, period2 = found[cfc_trim.UNTRIMMED]
    assert ratio == pytest.approx(3.0 / 3.3, rel=1e-3)
    assert (period1, period2) == (pytest.approx(3.0e-6, rel=1e-3), pytest.approx(3.3e-6, rel=1e-3))


def test_untrimmed_run_takes_the_slower_ring_in_either_order(monkeypatch, tmp_path):
    print("test: the slower ring sizes the second run, whichever it is")
    for period1, period2 in ((3.3e-6, 3.0e-6), (3.0e-6, 3.3e-6)):
        bench, runs = sized_bench(monkeypatch, tmp_path, period1, period2)
        bench.untrimmed()
        assert bench.period == pytest.approx(1.1 * 3.3e-6, rel=0.01)


def test_untrimmed_run_sized_right_runs_once(monkeypatch, tmp_path):
    print("test: an estimate that holds enough periods runs once")
    bench, runs = sized_bench(monkeypatch, tmp_path, 0.5e-6, 0.55e-6)
    bench.untrimmed()
    assert len(runs) == 1 and bench.period == 1e-6


def test_untrimmed_run_without_periods_fails(monkeypatch, tmp_path):
    print("test: rings that never complete a period fail after the last attempt")
    bench, runs = sized_bench(monkeypatch, tmp_path, 1.0, 1.0)
    with pytest.raises(MeasureError):
        bench.untrimmed()
    assert len(runs) == cfc_trim.UNTRIMMED_ATTEMPTS
    assert bench.period == pytest.approx(8e-6)
