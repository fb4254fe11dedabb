"""Start-up post script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup_post
from measure import MeasureError
from startup_post import NAMES, analyse, clock_against_ring, last_periods, main

VDD = 1.8
VREF = 0.4
STEP = 0.05e-6


def square(time, start, period, phase=0.0):
    """A clock that is low before start and then high for the first half of each period."""
    cycle = np.mod(time - start - phase * period, period) / period
    return np.where((time >= start + phase * period) & (cycle < 0.5), VDD, 0.0)


def sawtooth(time, start, period, peak):
    """A timing capacitor that ramps to peak in each period from start on."""
    return np.where(time >= start, peak * np.mod(time - start, period) / period, 0.0)


def record(period1=20e-6, period2=15e-6, start1=30e-6, start2=40e-6, stop=400e-6, t30=0.246, vr=0.37):
    """Two rings that start at their own times, each clock a quarter period behind its cell's output."""
    time = np.arange(0.0, stop, STEP)
    table = {"time": time, "vdda": np.full(time.size, VDD), "t30": np.full(time.size, t30)}
    for ring, period, start in ((1, period1, start1), (2, period2, start2)):
        table[f"cell_out{ring}"] = square(time, start, period)
        table[f"clk{ring}"] = square(time, start, period, phase=0.25)
        table[f"cell_cap{ring}"] = sawtooth(time, start, period, 0.3)
        table[f"vr{ring}"] = np.full(time.size, vr)
    return table


def write_record(folder, table):
    columns = []
    for name in NAMES:
        columns += [table["time"], table[name]]
    np.savetxt(folder / "startup.dat", np.column_stack(columns))


def test_known_start_times_periods_and_tap():
    print("startup: two rings of 20 and 15 us starting at 30 and 40 us")
    figures = analyse(record(), VDD, VREF)
    assert figures["clk1_first_edge_us"] == pytest.approx(35.0, abs=0.1)
    assert figures["clk2_first_edge_us"] == pytest.approx(43.75, abs=0.1)
    assert figures["clk1_period_us"] == pytest.approx(20.0, rel=1e-3)
    assert figures["clk2_period_us"] == pytest.approx(15.0, rel=1e-3)
    assert figures["ring1_timed_us"] == pytest.approx(30.0 + 20.0 * 0.188 / 0.3, abs=0.1)
    assert figures["extra_edges"] == 0
    assert figures["clk1_edges"] == figures["ring1_periods"]
    assert figures["t30_error_pct"] == pytest.approx(2.5, abs=1e-6)
    assert figures["vr_error_pct"] == pytest.approx(100 * (0.37 / 0.376 - 1), abs=1e-6)


def test_second_edge_in_a_period_counts_in_either_ring():
    for ring in (1, 2):
        print(f"startup: a second clock edge in ring {ring}")
        table = record()
        time = table["time"]
        glitch = (time > 200e-6) & (time < 200.5e-6)
        low = (time > 199e-6) & (time < 201e-6) & ~glitch
        table[f"clk{ring}"] = np.where(low, 0.0, table[f"clk{ring}"])
        table[f"clk{ring}"] = np.where(glitch, VDD, table[f"clk{ring}"])
        figures = analyse(table, VDD, VREF)
        assert figures[f"extra_edges{ring}"] >= 1
        assert figures[f"extra_edges{3 - ring}"] == 0
        assert figures["extra_edges"] == figures[f"extra_edges{ring}"]


def test_missing_and_doubled_edges_both_count():
    edges = np.arange(6.0)
    assert clock_against_ring(edges[:-1] + 0.5, edges) == (5, 0)
    assert clock_against_ring([0.5, 1.5, 1.6, 3.5, 4.5], edges) == (5, 2)


def test_worst_spread_and_reference_in_both_orders():
    for order in ((20e-6, 15e-6), (15e-6, 20e-6)):
        table = record(*order)
        time = table["time"]
        # stretch one period of ring 1 near the end
        table["cell_out1"] = np.where((time > 350e-6) & (time < 356e-6), 0.0, table["cell_out1"])
        figures = analyse(table, VDD, VREF)
        assert figures["period_spread_pct"] == figures["clk1_spread_pct"] > figures["clk2_spread_pct"]
    for low, high in ((1, 2), (2, 1)):
        table = record()
        table[f"vr{low}"] = np.full(table["time"].size, 0.30)
        table[f"vr{high}"] = np.full(table["time"].size, 0.38)
        assert analyse(table, VDD, VREF)["vr_error_pct"] == pytest.approx(100 * (0.30 / 0.376 - 1))


def test_last_periods_known_answer():
    mean, spread = last_periods([0.0, 1.0, 2.0, 3.0, 4.5, 6.0], count=2)
    assert mean == pytest.approx(1.5)
    assert spread == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        last_periods([0.0, 1.0, 2.0], count=4)


def test_ring_that_never_starts_fails():
    table = record()
    table["clk2"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        analyse(table, VDD, VREF)
    table = record()
    table["cell_cap1"] = np.full(table["time"].size, 0.01)
    with pytest.raises(MeasureError):
        analyse(table, VDD, VREF)
    table = record()
    table["cell_out1"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        analyse(table, VDD, VREF)


def test_main_reads_and_rejects(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))

    print("startup: a missing record")
    with pytest.raises(MeasureError):
        main()

    print("startup: a good record")
    write_record(tmp_path, record())
    main()
    assert "extra_edges = 0" in capsys.readouterr().out

    print("startup: a garbled record")
    (tmp_path / "startup.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        main()

    print("startup: a supply that never arrived")
    table = record()
    table["vdda"] = np.full(table["time"].size, 0.5)
    write_record(tmp_path, table)
    with pytest.raises(MeasureError):
        main()


def test_clean_tail_finds_the_last_jump():
    print("startup: periods of 1, 3, 1, then six of 2 growing slowly")
    periods = [1.0, 3.0, 1.0] + [2.0 + 0.05 * k for k in range(6)]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    start, count = startup_post.clean_tail(edges)
    assert start == pytest.approx(5.0)
    assert count == 6
    assert startup_post.clean_tail(np.arange(5.0)) == (0.0, 4)
    with pytest.raises(MeasureError):
        startup_post.clean_tail([0.0, 1.0])


def test_fewer_clean_periods_of_either_ring_is_reported():
    for ring in (1, 2):
        table = record()
        time = table["time"]
        # two pulses in one ring until 300 us
        early = time < 300e-6
        table[f"cell_out{ring}"] = np.where(early, square(time, 30e-6, 10e-6), table[f"cell_out{ring}"])
        table[f"clk{ring}"] = np.where(early, square(time, 30e-6, 10e-6, phase=0.25), table[f"clk{ring}"])
        figures = analyse(table, VDD, VREF)
        assert figures["clean_periods"] == figures[f"ring{ring}_clean_periods"]
        assert figures[f"ring{ring}_clean_periods"] < figures[f"ring{3 - ring}_clean_periods"]
        assert figures[f"ring{ring}_clean_us"] == pytest.approx(300e-6 * 1e6, abs=11)
