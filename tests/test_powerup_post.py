"""Power-up post script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import powerup_post
from measure import MeasureError
from powerup_post import COLUMNS, analyse, read_record, search_start

VDD = 1.8
STEP = 0.1e-6
START = 20


def square(time, start, period, phase=0.0):
    cycle = np.mod(time - start - phase * period, period) / period
    return np.where((time >= start + phase * period) & (cycle < 0.5), VDD, 0.0)


def record(period1=10e-6, ratio=1.05, offsets=(0.2e-3, -0.1e-3), count=None, extra_at=None):
    """Power-good at 20 us, a short START, cal until 0.5 ms, readout, done at 1.5 ms."""
    period2 = period1 / ratio
    time = np.arange(0.0, 2.0e-3, STEP)
    good_at, cal_fall, done_at = 20e-6, 0.5e-3, 1.5e-3
    table = {"time": time, "pgood": np.where(time > good_at, VDD, 0.0)}
    table["clk1"] = square(time, 0.0, period1, phase=0.25)
    table["clk2"] = square(time, 0.0, period2, phase=0.25)
    if extra_at is not None:
        table["clk2"] = np.where(np.abs(time - extra_at) < 0.3e-6, VDD, table["clk2"])
    table["cell_out1"] = square(time, 0.0, period1)
    table["cell_out2"] = square(time, 0.0, period2)
    table["cal"] = np.where(time < cal_fall, VDD, 0.0)
    table["code"] = np.where(time < 0.3e-3, 16.0, 13.0)
    table["done"] = np.where(time > done_at, VDD, 0.0)
    table["sat"] = np.zeros(time.size)
    table["count"] = np.where(time > done_at, round(64 * ratio) if count is None else count, 0.0)
    table["residual"] = np.where(time > 0.5e-3, 254.0, 0.0)
    table["i1"] = np.full(time.size, -1e-9)
    table["i2"] = np.full(time.size, -4.2e-9 * ratio / 1.05)
    table["ps_offset1"] = np.full(time.size, offsets[0])
    table["ps_offset2"] = np.full(time.size, offsets[1])
    return table


def test_known_record():
    print("test: known count, code, offsets and ratio")
    figures = analyse(record(), VDD, start_periods=START)
    assert figures["trim_code"] == 13
    assert figures["res"] == -2
    assert figures["ratio_64"] == pytest.approx(64 * 1.05, rel=1e-3)
    assert figures["readout_count"] == 67 and figures["count_error"] == pytest.approx(0.2, abs=0.02)
    assert figures["ratio_vs_current_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["ps_offset_search_mv"] == pytest.approx(0.2)
    assert figures["ps_offset2_search_mv"] == pytest.approx(-0.1)
    assert figures["extra_edges"] == 0 and figures["extra_edges_search"] == 0
    assert figures["search_ms"] == pytest.approx(1e3 * (20e-6 + 22 * 10e-6), abs=0.011)


def test_worst_offset_in_both_orders():
    print("test: the larger offset is taken, with its sign, from either CFC")
    assert analyse(record(offsets=(0.1e-3, -0.4e-3)), VDD, START)["ps_offset_search_mv"] == pytest.approx(-0.4)
    assert analyse(record(offsets=(-0.4e-3, 0.1e-3)), VDD, START)["ps_offset_search_mv"] == pytest.approx(-0.4)


def test_count_error_and_extra_edges():
    print("test: a count two off and an extra clk2 edge after the search's start")
    figures = analyse(record(count=69), VDD, START)
    assert figures["count_error"] == pytest.approx(1.8, abs=0.02)
    figures = analyse(record(extra_at=105 * 10e-6 / 1.05), VDD, START)
    assert figures["extra_edges"] == 1 and figures["extra_edges_search"] == 1
    figures = analyse(record(extra_at=11 * 10e-6 / 1.05), VDD, START)
    assert figures["extra_edges"] == 1 and figures["extra_edges_search"] == 0


def test_missing_done_and_short_start_fail():
    print("test: no done, or a START longer than the record, fails")
    table = record()
    table["done"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError):
        analyse(table, VDD, START)
    with pytest.raises(MeasureError):
        analyse(record(), VDD, start_periods=1536)
    with pytest.raises(MeasureError):
        search_start(np.array([1e-6, 2e-6]), 0.0, 5)


def write(path, table, names=None):
    names = names or ["time", *COLUMNS.values()]
    keys = ["time", *COLUMNS]
    rows = np.column_stack([table[key] for key in keys])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows[::50]))


def test_read_record_round_trip_and_garbled(tmp_path):
    print("test: a written record reads back; wrong names, columns or a missing file fail")
    table = record()
    write(tmp_path / "powerup.dat", table)
    read = read_record(tmp_path / "powerup.dat")
    assert read["ps_offset2"][0] == pytest.approx(-0.1e-3)
    assert read["time"].size == table["time"][::50].size
    write(tmp_path / "renamed.dat", table, names=["time", *reversed(list(COLUMNS.values()))])
    with pytest.raises(MeasureError):
        read_record(tmp_path / "renamed.dat")
    (tmp_path / "short.dat").write_text(" ".join(["time", *COLUMNS.values()]) + "\n1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        read_record(tmp_path / "short.dat")
    with pytest.raises(MeasureError):
        read_record(tmp_path / "missing.dat")


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    print("test: main exits 1 without a record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert powerup_post.main() == 1
