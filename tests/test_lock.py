"""Tests of the lock bench's phase placement and spread"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lock import net_ratios, next_guess, phase_state, position, readout_temperature, spread_pct
from measure import MeasureError

VREF2 = 0.376


def test_phase_zero_is_the_reference_segment():
    print("lock: phase 0 keeps CFC2 in CFC1's charging cell")
    cell, volts = phase_state(0.0, VREF2, reference=(3, 0.0))
    assert cell == 3
    assert volts == pytest.approx(0.0)


def test_phases_walk_the_ring_in_order():
    print("lock: a third of a period moves the token one cell on, 3 then 2 then 1")
    assert phase_state(1 / 3 + 1e-9, VREF2, reference=(3, 0.0))[0] == 2
    assert phase_state(2 / 3 + 1e-9, VREF2, reference=(3, 0.0))[0] == 1
    cell, volts = phase_state(0.5, VREF2, reference=(3, 0.0))
    assert cell == 2
    assert volts == pytest.approx(0.95 * VREF2 * 0.5)


def test_phase_wraps_past_the_last_cell():
    print("lock: a phase beyond the reference wraps to cell 3")
    start = position(1, 0.9 * VREF2, VREF2)
    assert start == pytest.approx(2.9)
    cell, volts = phase_state(0.1, VREF2, reference=(1, 0.9 * VREF2))
    assert cell == 3
    assert volts == pytest.approx(0.95 * VREF2 * 0.2)


def test_phase_outside_a_period_fails():
    with pytest.raises(MeasureError):
        phase_state(1.0, VREF2)
    with pytest.raises(MeasureError):
        phase_state(-0.1, VREF2)


def test_readout_temperature_finds_the_whole_number():
    print("lock: I2/I1 = 4.12 at 27 C and 0.0093 a degree reach 4 x 1 near 14 C")
    place, target = readout_temperature(4.12, 27.0)
    assert target == 1
    assert place == pytest.approx(27.0 - 0.12 / 0.0093, abs=0.01)


def test_readout_temperature_clamps_to_the_range():
    print("lock: a ratio far from a whole number stays inside 0 to 70 C")
    place, target = readout_temperature(6.6, 27.0)
    assert 0.0 <= place <= 70.0
    assert target in (1, 2)


def test_readout_temperature_needs_a_positive_ratio():
    with pytest.raises(MeasureError):
        readout_temperature(0.0, 27.0)
    with pytest.raises(MeasureError):
        readout_temperature(-4.0, 27.0)


def test_spread_known_answer_in_both_orders():
    print("lock: 0.99 and 1.01 spread by 2 % of their mean, in either order")
    assert spread_pct([0.99, 1.00, 1.01]) == pytest.approx(2.0)
    assert spread_pct([1.01, 1.00, 0.99]) == pytest.approx(2.0)
    assert spread_pct([1.0, 1.02]) == pytest.approx(100 * 0.02 / 1.01)


def test_spread_of_garbled_input_fails():
    with pytest.raises(MeasureError):
        spread_pct([1.0])
    with pytest.raises(MeasureError):
        spread_pct([1.0, float("nan")])
    with pytest.raises(MeasureError):
        spread_pct([1.0, -1.0])
    with pytest.raises(ValueError):
        spread_pct([1.0, "x"])


def test_next_guess_known_answer_in_both_orders():
    print("lock: 0.6 % a code from 1.012 at code 12 reaches 1 at code 14")
    ratios = {code: 1.012 / 1.006 ** (code - 12) for code in (12, 13, 11)}
    assert next_guess(ratios) == (14, pytest.approx(0.6))
    assert next_guess(dict(reversed(list(ratios.items())))) == (14, pytest.approx(0.6))


def test_next_guess_below_one_turns_down():
    print("lock: a ratio below 1 asks for a lower code, clamped to the bank")
    guess, _ = next_guess({20: 0.994, 21: 0.988})
    assert guess == 19
    guess, _ = next_guess({1: 0.7, 2: 0.65})
    assert guess == 0


def test_next_guess_of_garbled_input_fails():
    with pytest.raises(MeasureError):
        next_guess({14: 1.0})
    with pytest.raises(MeasureError):
        next_guess({14: 1.0, 15: -1.0})
    with pytest.raises(MeasureError):
        next_guess({14: 1.0, 15: 1.01})


def test_net_ratios_remove_the_lone_start():
    print("lock: beside runs that repeat the lone runs leave T1/T2 of the lone periods")
    lone1, lone2 = 70e-6, [69e-6, 70e-6, 71e-6]
    beside = [(lone1 / period, lone1, period) for period in lone2]
    assert net_ratios(beside, lone1, lone2) == pytest.approx([1.0, 1.0, 1.0])


def test_net_ratios_keep_the_coupling_in_order():
    print("lock: CFC2 pulled 1 % slow in the second phase reads 0.99 there alone")
    lone1, lone2 = 70e-6, [70e-6, 70e-6]
    beside = [(1.0, 70e-6, 70e-6), (1 / 1.01, 70e-6, 70.7e-6)]
    assert net_ratios(beside, lone1, lone2) == pytest.approx([1.0, 1 / 1.01])
    assert net_ratios(beside[::-1], lone1, lone2[::-1]) == pytest.approx([1 / 1.01, 1.0])
    assert spread_pct(net_ratios(beside, 2 * lone1, lone2)) == pytest.approx(spread_pct([2.0, 2 / 1.01]))


def test_net_ratios_of_garbled_input_fail():
    with pytest.raises(MeasureError):
        net_ratios([(1.0, 1.0, 1.0)], 1.0, [1.0, 1.0])
    with pytest.raises(MeasureError):
        net_ratios([], 1.0, [])
    with pytest.raises(MeasureError):
        net_ratios([(1.0, 1.0, 1.0)], 0.0, [1.0])
    with pytest.raises(MeasureError):
        net_ratios([(1.0, 1.0, 1.0)], 1.0, [float("nan")])


def test_lock_runs_take_klu_except_at_the_low_supply(monkeypatch, tmp_path):
    print("lock: its own start, hold and step limit, KLU at 1.8 and 1.98 V only")
    import lock
    calls = []
    monkeypatch.setattr(lock.trim.Bench, "run", lambda self, name, codes, **options: calls.append(options))
    for vdd in (1.62, 1.8, 1.98):
        lock.Lock(tmp_path, vdd, 0.4).transient("run", [16], stopped=("xcfc2",))
    assert [call["klu"] for call in calls] == [False, True, True]
    assert all(call["start"] == lock.START_PERIODS and call["hold"] == lock.HOLD_PERIODS
               and call["steps"] == lock.STEPS_PER_PERIOD and call["stopped"] == ("xcfc2",) for call in calls)
