"""Clock measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import io

from measure import MeasureError, crossings, frequency_ratio, periods_between, print_figures, read_table, worst
from whole_post import trim_response


def square(frequency, stop, points=200001, phase=0.0):
    time = np.linspace(0.0, stop, points)
    return time, 1.8 * (np.sin(2 * np.pi * frequency * time + phase) > 0)


def test_rising_crossings_of_known_wave():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(time, value, 1.0) == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 1.0, rising=False) == pytest.approx([1.5, 3.5])


def test_frequency_ratio_known_answer():
    time, slow = square(1e3, 20e-3)
    _, fast = square(3.76e3, 20e-3, phase=0.3)
    edges_slow, edges_fast = crossings(time, slow, 0.9), crossings(time, fast, 0.9)
    ratio = frequency_ratio(edges_fast, edges_slow, 0.0, 20e-3)
    assert ratio == pytest.approx(3.76, rel=2e-3)
    assert frequency_ratio(edges_slow, edges_fast, 0.0, 20e-3) == pytest.approx(1 / 3.76, rel=2e-3)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        periods_between([1.0, 2.0], 0.0, 3.0)


def test_trim_response_sign_and_weight():
    # f2/f1 falls 0.35 % a code as capacitance is added
    good = [(code, 1.0 / (1 + 0.0035 * (code - 16))) for code in (16, 24, 20, 22, 23, 23)]
    wrong, step = trim_response(good)
    assert wrong == 0
    assert step == pytest.approx(0.35, rel=0.05)

    # bits wired in reverse break the order
    reverse = lambda code: int(f"{code:05b}"[::-1], 2)
    swapped = [(code, 1.0 / (1 + 0.0035 * (reverse(code) - 16))) for code in (16, 24, 20, 22, 23)]
    assert trim_response(swapped)[0] > 0

    # a rising ratio has the wrong sign in either order
    rising = [(16, 1.00), (24, 1.03)]
    assert trim_response(rising + [(20, 1.01)])[1] < 0
    assert trim_response([(20, 1.01)] + rising[::-1])[1] < 0


def test_trim_response_needs_three_codes():
    with pytest.raises(MeasureError):
        trim_response([(16, 1.0), (24, 0.97), (16, 1.0)])


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.5, -0.7, 0.2][::-1]) == -0.7
    assert worst([-0.2, 0.9]) == 0.9
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.dat", ["clk1"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0\n1 x 1\n")
    with pytest.raises(MeasureError):
        read_table(garbled, ["clk1"])
    short = tmp_path / "short.dat"
    short.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(MeasureError):
        read_table(short, ["clk1", "clk2"])
    good = tmp_path / "good.dat"
    good.write_text("0 0.1 0 1.7\n1 1.7 1 0.1\n")
    table = read_table(good, ["clk1", "clk2"])
    assert table["clk2"] == pytest.approx([1.7, 0.1])


def test_print_figures_known_lines_and_bad_values():
    print("test: figure printing")
    stream = io.StringIO()
    print_figures({"count_error": 0.25, "best_code": 18, "lsb_pct": 0.6812345678}, stream)
    assert stream.getvalue().splitlines() == ["count_error = 0.25", "best_code = 18", "lsb_pct = 0.681235"]
    for bad in ({"count_error": float("nan")}, {"a": 1.0, "b": float("inf")}, {}):
        with pytest.raises(MeasureError):
            print_figures(bad, io.StringIO())
    with pytest.raises(MeasureError):
        print_figures({"count_error": "garbled"}, io.StringIO())
