"""CFC trim search tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cfc_trim
from cfc_trim import (best_code, cal_periods, check_operating_point, count_steps, estimate_code, flat_steps,
                      lone_period, lsb_from_runs, top_copy)
from measure import MeasureError

LSB = 0.004


def ratio_at(code, best=21.3):
    return math.exp(-LSB * (code - best))


def clocks(period1, period2, stop, points=400001):
    time = np.linspace(0.0, stop, points)
    return {"time": time,
            "clk1": 1.8 * ((time / period1) % 1.0 < 0.5),
            "clk2": 1.8 * (((time + 0.3 * period2) / period2) % 1.0 < 0.5)}


def test_cal_periods_known_answer_both_orders():
    table = clocks(50e-6, 49e-6, 1.2e-3)
    period1, period2 = cal_periods(table, 0.9)
    assert period1 == pytest.approx(50e-6, rel=1e-3)
    assert period2 == pytest.approx(49e-6, rel=1e-3)
    swapped = {"time": table["time"], "clk1": table["clk2"], "clk2": table["clk1"]}
    assert cal_periods(swapped, 0.9) == pytest.approx((49e-6, 50e-6), rel=1e-3)
    assert lone_period(table, "clk2", 0.9) == pytest.approx(49e-6, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        cal_periods(clocks(50e-6, 49e-6, 0.3e-3), 0.9)


def test_estimate_code_from_either_side():
    assert estimate_code(16, ratio_at(16), 24, ratio_at(24)) == 21
    assert estimate_code(24, ratio_at(24), 16, ratio_at(16)) == 21
    assert estimate_code(16, ratio_at(16, best=3.2), 8, ratio_at(8, best=3.2)) == 3
    assert estimate_code(16, ratio_at(16, best=40), 24, ratio_at(24, best=40)) == 31


def test_estimate_code_rejects_wrong_sign():
    with pytest.raises(MeasureError):
        estimate_code(16, ratio_at(24), 24, ratio_at(16))
    with pytest.raises(MeasureError):
        estimate_code(16, 1.01, 16, 1.02)


def test_best_code_and_lsb():
    ratios = {code: ratio_at(code) for code in range(19, 24)}
    assert best_code(ratios) == 21
    assert best_code(dict(reversed(list(ratios.items())))) == 21
    assert lsb_from_runs(16, ratio_at(16), 24, ratio_at(24)) == pytest.approx(100 * (math.exp(LSB) - 1), rel=1e-6)
    assert lsb_from_runs(24, ratio_at(24), 16, ratio_at(16)) == pytest.approx(100 * (math.exp(LSB) - 1), rel=1e-6)
    with pytest.raises(MeasureError):
        best_code({})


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

    # a doubled step and a rising step both count
    assert flat_steps([-1024 * 2 * LSB, -1024 * LSB], lsb_pct) == 1
    assert flat_steps([1024 * LSB], lsb_pct) == 1
    with pytest.raises(MeasureError):
        count_steps({21: 1.0, 22: 0.99}, 21)


def test_operating_point_check():
    check_operating_point(0.376, 1e-9, 3.8e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.352 * 0.94, 1e-9, 3.8e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.376, 3.8e-9, 1e-9, 0.4)
    with pytest.raises(MeasureError):
        check_operating_point(0.376, -1e-9, 3.8e-9, 0.4)


def test_pocket_resets_name_every_pocket_once():
    print("test: pocket resets")
    lines = cfc_trim.pocket_resets().splitlines()
    assert len(lines) == 73 == len(set(lines))
    assert "altermod xtop.xcore.xdiv.xpk1:diodeint rs=0" in lines
    assert "altermod xtop.xcore.xdiv.xpk50:diodeint rs=0" in lines
    assert "altermod xtop.xcore.xstv.xpk16:diodeint rs=0" in lines
    assert "altermod xtop.xcore.xatv.xpk1:diodeint rs=0" in lines
    assert "altermod xtop.xcfc2.xcell3.xpk:diodeint rs=0" in lines
    assert not any("xpk0" in line or "xdiv.xpk51" in line or "xstv.xpk17" in line for line in lines)


def test_every_deck_resets_pockets_before_its_analysis():
    print("test: pocket resets precede the analyses")
    for text in (cfc_trim.operating_point_analysis(), cfc_trim.transient_analysis(1e-3, 1e-6)):
        body = text.split(".control\n", 1)[1]
        first_analysis = min(body.find(word) for word in ("\nop", "\ntran") if body.find(word) >= 0)
        assert body.find("altermod") < first_analysis
        assert body.count("altermod") == 73


def test_stopped_ring_moves_only_its_vref2(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(".subckt sultdc_analog VDDA\n"
                   "xcfc1 VDDA VSS IN1 BIAS1 BIAS2 CAL_A VSS VSS VSS VSS VDDA VREF2 OUT1 cfc\n"
                   "xcfc2 VDDA VSS IN2 BIAS2 BIAS2 VSS T0 T1 T2 T3 T4 VREF2 OUT2 cfc\n.ends\n")
    monkeypatch.setattr(cfc_trim, "TOP", top)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = top_copy(tmp_path, "xcfc2").read_text()
    assert "xcfc1 VDDA VSS IN1 BIAS1 BIAS2 CAL_A VSS VSS VSS VSS VDDA VREF2 OUT1 cfc" in text
    assert "xcfc2 VDDA VSS IN2 BIAS2 BIAS2 VSS T0 T1 T2 T3 T4 VDDA OUT2 cfc" in text
    with pytest.raises(MeasureError):
        top_copy(tmp_path, "xcfc3")
