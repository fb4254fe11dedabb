# Controller model tests

import math

import pytest

from model.controller import readout, search, window_count


def linear(intercept, step=0.005):
    return lambda code: intercept - step * code


def test_window_count_edges():
    print("window_count: edge on the opening is left out, edge on the close is counted")
    assert window_count(1.0, 16, 0.0) == 16
    assert window_count(1.0, 16, 0.999) == 16
    assert window_count(1.0625, 16, 0.0) == 17
    assert window_count(0.9375, 16, 0.0) == 15
    assert window_count(1.0025, 1024, 0.3) == 1026
    assert window_count(1.0025, 1024, 0.5) == 1027


def test_window_count_rejects_bad_input():
    with pytest.raises(ValueError):
        window_count(1.0, 16, 1.0)
    with pytest.raises(ValueError):
        window_count(-1.0, 16, 0.0)


def test_readout_length():
    print("readout: 2^n clk1 periods")
    assert readout(1.15, 10, 0.0) == 1177
    assert readout(1.15, 13, 0.0) == 9420
    assert readout(1.15, 10, 0.8) == 1178


def test_search_goes_down():
    print("search: 16 slow, 8 slow, 4 fast, 6 fast, 7 slow, ends at 6")
    result = search(linear(1.0325))
    assert [code for code, _ in result.windows] == [16, 8, 4, 6, 7, 6]
    assert result.code == 6
    assert not result.sat
    assert result.res in (2, 3)
    for code, count in result.windows:
        assert count - math.floor(1024 * linear(1.0325)(code)) in (0, 1)


def test_search_goes_up():
    print("search: 16 fast, 24 slow, 20 slow, 18 slow, 17 fast, ends at 17")
    result = search(linear(1.0875))
    assert [code for code, _ in result.windows] == [16, 24, 20, 18, 17, 17]
    assert result.code == 17
    assert result.res in (2, 3)


def test_search_pins_high_with_sat():
    result = search(lambda code: 1.2)
    assert [code for code, _ in result.windows] == [16, 24, 28, 30, 31, 31]
    assert result.code == 0b11111
    assert result.sat
    assert result.res == 127


def test_search_pins_low_with_sat():
    result = search(lambda code: 0.8)
    assert [code for code, _ in result.windows] == [16, 8, 4, 2, 1, 0]
    assert result.code == 0
    assert result.sat
    assert result.res == -128


def test_search_keeps_bit_only_above_step():
    print("search: a count of exactly 2^STEP_LOG2 drops the bit")
    result = search(lambda code: 1.0, step_log2=4, phase=0.5)
    assert result.windows[0] == (16, 16)
    assert result.code == 0
    assert result.res == 0


def test_search_short_windows():
    result = search(linear(1.0875), step_log2=4, phase=0.25)
    assert len(result.windows) == 6
    assert all(abs(count - 16 * linear(1.0875)(code)) < 1.01 for code, count in result.windows)
