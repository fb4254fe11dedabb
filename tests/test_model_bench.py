"""Model bench measurements"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import test_model  # noqa: E402,F401  (installs the controller stub where model.controller is absent)

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
MeasureError = bench.MeasureError


def square(time, frequency, vdd=1.8, phase=0.1):
    return vdd * (np.mod(time * frequency + phase, 1.0) < 0.5)


def ramp(time, frequency, phase=0.1):
    return 0.4 * np.mod(time * frequency + phase, 1.0)


def ring_table(f1=1000.0, f2=1030.0, current1=1e-9, current2=4e-9, extra_at=None, stop=0.03, points=600001):
    time = np.linspace(0.0, stop, points)
    clock2 = square(time, f2)
    if extra_at is not None:
        clock2 = np.where(np.abs(time - extra_at) < 1e-6, 1.8, clock2)
    return {"time": time, "clk1": square(time, f1), "clk2": clock2, "ring1": ramp(time, f1), "ring2": ramp(time, f2),
            "current1": np.full_like(time, current1), "current2": np.full_like(time, current2)}


def test_ring_figures_known_clocks():
    print("two clocks of 1000 and 1030 Hz")
    figures = bench.ring_figures(ring_table(), 1.8)
    assert figures["f1"] == pytest.approx(1000.0, rel=1e-4)
    assert figures["f2"] == pytest.approx(1030.0, rel=1e-4)
    assert figures["f2f1"] == pytest.approx(1.03, rel=1e-4)
    assert figures["i2i1"] == pytest.approx(4.0)
    assert figures["charge1"] == pytest.approx(2e-12, rel=1e-4)
    assert figures["charge2"] == pytest.approx(0.5 * 4e-9 / 1030, rel=1e-4)
    assert figures["extra_edges"] == 0
    assert figures["spread_pct"] < 0.05


def test_ring_figures_counts_an_extra_edge():
    print("a second clk2 edge inside one ring period")
    figures = bench.ring_figures(ring_table(extra_at=0.0125), 1.8)
    assert figures["extra_edges"] == 1


def test_ring_figures_fail_on_a_short_run():
    with pytest.raises(MeasureError):
        bench.ring_figures(ring_table(stop=0.012, points=120001), 1.8)


def test_tracking_error_known_bow():
    print("tracking error after the two-point trim")
    rings = []
    for celsius in (0, 20, 40, 60, 70):
        current = 3.8 + 0.009 * celsius
        bow = 1 - 0.002 * (celsius == 40)
        rings.append({"temp": celsius, "i2i1": current, "f2f1": 0.25 * current * bow})
    error = bench.tracking_error(rings)
    expected = 60 * (0.25 * 4.16 * 0.998 - 0.25 * 3.8) / (0.25 * 0.54) - 40
    assert error[40] == pytest.approx(expected, rel=1e-9)
    assert error[40] < -0.8
    assert error[0] == error[60] == 0
    assert abs(error[20]) < 1e-9


def test_tracking_error_needs_the_trim_points():
    with pytest.raises(MeasureError):
        bench.tracking_error([{"temp": 20, "i2i1": 4.0, "f2f1": 1.0}])


def test_read_core_and_a_missing_figure():
    print("core figures from the log")
    lines = []
    for celsius in bench.CORE_TEMPERATURES:
        for name, value in (("i1", 1e-9), ("i2", 4e-9), ("vds1", 8e-3), ("vref", 0.4), ("vref2", 0.376),
                            ("node1", 0.9), ("node2", 1.0)):
            lines.append(f"core_{name}_t{celsius} = {value}")
    temp, core = bench.read_core("\n".join(lines))
    assert temp[0] == 0 and temp[-1] == 70
    assert np.allclose(core["i2"] / core["i1"], 4.0)
    with pytest.raises(MeasureError):
        bench.read_core("\n".join(lines[:-1]))
    with pytest.raises(MeasureError):
        bench.read_core("\n".join(lines).replace("core_i1_t5 = 1e-09", "core_i1_t5 = -1e-09"))


def test_mirror_noise_adds_shot_noise():
    print("mirror shot noise on the input")
    density = bench.with_mirror(np.zeros(3), 1e-9, 2.0)
    assert density[0] == pytest.approx(np.sqrt(2 * 1.602176634e-19 * 1e-9 * 1.5))


def test_run_sizing():
    print("ring run sizing")
    assert bench.ring_span(1e-9, 20) == pytest.approx(20 * 0.3e-12 / 2e-9)
    assert bench.step_limit(1e-9) == pytest.approx(20 * 0.3e-12 / 2e-9 / 16000)
    with pytest.raises(MeasureError):
        bench.ring_span(0.0, 20)
