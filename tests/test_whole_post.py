"""Whole-circuit post script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError
from whole_post import NAMES, READOUT_GAIN, analyse, current_ratio, main, trim_fit_error, window_mean

VDD = 1.8
F1_CAL = 4e3
F1_READ = 1e3
BEST = 21
STEP = 0.0035


def cal_ratio(code):
    return 1.0 / (1.0 + STEP * (code - BEST))


def conversion(readout_ratio=3.7, current_ratio_value=3.7 * 1.01 / READOUT_GAIN, reverse_trim=False, drift=0.0):
    """A synthetic conversion: six search windows in cal, then a 64-period readout."""
    codes = [16, 24, 20, 22, 21, 21]
    segments = [(16, 20)] + [(code, 24) for code in codes]
    time = np.arange(0.0, 0.16, 0.25e-6)
    f1 = np.full(time.size, F1_READ)
    f2 = np.empty(time.size)
    code_at = np.zeros(time.size, int)
    cal = np.zeros(time.size)
    edge = 0.0
    for code, periods in segments:
        stop = edge + periods / F1_CAL
        inside = (time >= edge) & (time < stop)
        wired = int(f"{code:05b}"[::-1], 2) if reverse_trim else code
        f1[inside] = F1_CAL
        f2[inside] = F1_CAL * cal_ratio(wired)
        code_at[inside] = code
        cal[inside] = VDD
        edge = stop
    readout = time >= edge
    code_at[readout] = codes[-1]
    f2[readout] = F1_READ * readout_ratio * (1.0 + drift * (time[readout] - edge) / 0.08)
    done_at = edge + 84 / F1_READ

    # integrate phase into square clocks
    phase1 = np.concatenate(([0.0], np.cumsum(0.5 * (f1[1:] + f1[:-1]) * np.diff(time))))
    phase2 = np.concatenate(([0.3], 0.3 + np.cumsum(0.5 * (f2[1:] + f2[:-1]) * np.diff(time))))
    table = {"time": time, "clk1": VDD * (phase1 % 1.0 < 0.5), "clk2": VDD * (phase2 % 1.0 < 0.5), "cal": cal}
    for bit in range(5):
        table[f"trim{bit}"] = VDD * ((code_at >> bit) & 1)
    done = time >= done_at
    count = int(round(64 * readout_ratio))
    for bit in range(16):
        table[f"dout{bit}"] = VDD * done * ((count >> bit) & 1)
    for bit in range(8):
        table[f"res{bit}"] = VDD * done * ((3 >> bit) & 1)
    table["done"] = VDD * done
    table["sat"] = np.zeros(time.size)
    table["i1"] = np.full(time.size, 1e-9)
    table["i2"] = np.full(time.size, 1e-9 * current_ratio_value)
    return table


def test_known_conversion():
    figures = analyse(conversion(), VDD, 27.0, 0.4)
    assert figures["readout_count"] == 237
    assert figures["ratio_64"] == pytest.approx(64 * 3.7, abs=0.3)
    assert figures["count_error"] < 0.5
    assert figures["trim_code"] == 21
    assert figures["res"] == 3
    assert figures["trim_order_errors"] == 0
    assert figures["trim_step_pct"] == pytest.approx(100 * STEP, rel=0.1)
    assert figures["trim_fit_error_codes"] < 0.2
    assert abs(figures["cal_match_pct"]) < 0.1
    assert figures["ratio_vs_current_pct"] == pytest.approx(-0.99, abs=0.1)
    assert abs(figures["readout_drift_pct"]) < 0.05


def test_reversed_trim_and_far_readout_are_seen():
    reversed_trim = analyse(conversion(reverse_trim=True), VDD, 27.0, 0.4)
    assert reversed_trim["trim_order_errors"] > 0
    assert reversed_trim["trim_fit_error_codes"] > 2
    far = analyse(conversion(current_ratio_value=1.0), VDD, 27.0, 0.4)
    assert far["ratio_vs_current_pct"] > 100


def test_drift_sign():
    assert analyse(conversion(drift=0.01), VDD, 27.0, 0.4)["readout_drift_pct"] > 0.3
    assert analyse(conversion(drift=-0.01), VDD, 27.0, 0.4)["readout_drift_pct"] < -0.3


def test_stuck_cal_and_no_done_fail():
    stuck = conversion()
    stuck["cal"] = np.full(stuck["time"].size, VDD)
    with pytest.raises(MeasureError):
        analyse(stuck, VDD, 27.0, 0.4)
    silent = conversion()
    silent["done"] = np.zeros(silent["time"].size)
    with pytest.raises(MeasureError):
        analyse(silent, VDD, 27.0, 0.4)


def test_window_mean_known_answer():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(time, value, 0.5, 3.5) == pytest.approx(2.0)
    assert window_mean(time, 2 * value, 0.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        window_mean(time, value, 3.0, 5.0)


def test_current_ratio_order_and_sign():
    time = np.linspace(0.0, 1.0, 11)
    table = {"time": time, "i1": np.full(11, 1e-9), "i2": np.full(11, 3.8e-9)}
    assert current_ratio(table, 0.1, 0.9)[0] == pytest.approx(3.8)
    swapped = {"time": time, "i1": table["i2"], "i2": table["i1"]}
    assert current_ratio(swapped, 0.1, 0.9)[0] == pytest.approx(1 / 3.8)
    with pytest.raises(MeasureError):
        current_ratio({"time": time, "i1": -table["i1"], "i2": table["i2"]}, 0.1, 0.9)


def test_fit_error_needs_three_codes():
    with pytest.raises(MeasureError):
        trim_fit_error([(16, 1.0), (24, 0.97)])


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "whole.dat").write_text("0 1 0\n1 nan 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main() == 1
    assert "count_error" not in capsys.readouterr().out
    assert len(NAMES) == 36


def test_main_reads_a_conversion_and_fails_without_it(tmp_path, monkeypatch, capsys):
    print("test: post script on a written record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert main() == 1
    assert "count_error" not in capsys.readouterr().out

    table = conversion()
    columns = [table["time"] if index % 2 == 0 else table[NAMES[index // 2]] for index in range(2 * len(NAMES))]
    np.savetxt(tmp_path / "whole.dat", np.column_stack(columns))
    assert main() == 0
    assert "count_error = " in capsys.readouterr().out


def test_drift_windows_follow_the_readout():
    print("test: eight-period windows after cal fell hold the final code and follow a 1 % drift")
    import whole_post
    table = conversion(drift=0.01)
    time = table["time"]
    edges1 = whole_post.crossings(time, table["clk1"], VDD / 2)
    table["clk2_edges"] = whole_post.crossings(time, table["clk2"], VDD / 2)
    cal_fall = whole_post.crossings(time, table["cal"], VDD / 2, rising=False)[-1]
    windows = whole_post.drift_windows(table, edges1, cal_fall, VDD / 2)
    assert [code for _, code, _ in windows] == [21] * len(windows)
    assert len(windows) >= 8
    assert windows[0][2] == pytest.approx(3.7, rel=2e-3)
    assert windows[-1][2] / windows[0][2] - 1 == pytest.approx(0.01 * (windows[-1][0] - windows[0][0]) / 0.08, rel=0.2)
    whole_post.print_drift(windows, cal_fall)


def test_drift_windows_fail_on_a_code_change_or_no_periods():
    print("test: a code change inside a window, or no periods after cal fell, fails")
    import whole_post
    table = conversion()
    time = table["time"]
    edges1 = whole_post.crossings(time, table["clk1"], VDD / 2)
    table["clk2_edges"] = whole_post.crossings(time, table["clk2"], VDD / 2)
    cal_fall = whole_post.crossings(time, table["cal"], VDD / 2, rising=False)[-1]
    changed = dict(table)
    changed["trim0"] = np.where(time > cal_fall + 0.02, 0.0, table["trim0"])
    with pytest.raises(MeasureError):
        whole_post.drift_windows(changed, edges1, cal_fall, VDD / 2)
    with pytest.raises(MeasureError):
        whole_post.drift_windows(table, edges1, time[-1], VDD / 2)
