"""Model equations, chain and block data"""

import importlib
import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def stub_controller():
    """The controller's API as a bare successive approximation, for a checkout without model.controller."""
    stub = types.ModuleType("model.controller")

    class SearchResult:
        def __init__(self, code, res, sat, windows):
            self.code, self.res, self.sat, self.windows = code, res, sat, windows

    def window_count(ratio, periods, phase):
        return int(math.floor(phase + ratio * periods))

    def search(ratio_at_code, step_log2=10, phase=0.0):
        step, trim, trial, windows = 1 << step_log2, 16, 16, []
        while trial:
            count = window_count(ratio_at_code(trim), step, phase)
            windows.append((trim, count))
            trim = (trim if count > step else trim & ~trial) | (trial >> 1)
            trial >>= 1
        count = window_count(ratio_at_code(trim), step, phase)
        windows.append((trim, count))
        return SearchResult(trim, max(-128, min(127, count - step)), trim in (0, 31), windows)

    stub.SearchResult, stub.window_count, stub.search = SearchResult, window_count, search
    stub.readout = lambda ratio, n, phase=0.0: window_count(ratio, 1 << n, phase)
    return stub


try:
    importlib.import_module("model.controller")
except ImportError:
    sys.modules["model.controller"] = stub_controller()

from model import blocks, cfc, chain, noise, sensor  # noqa: E402


# Sensor equations

def test_ideal_ratio_at_27c():
    print("I2/I1 at 8.0 mV and 27 C")
    assert sensor.ratio_ideal(8.0e-3, 27.0) == pytest.approx(3.76, abs=0.01)
    slope = (sensor.ratio_ideal(8.0e-3, 60.0) - sensor.ratio_ideal(8.0e-3, 0.0)) / 60
    assert slope == pytest.approx(0.0107, abs=0.0003)


def test_kit_law_and_fit():
    print("kit law and its fit")
    assert sensor.ratio_kit(8.0e-3, 27.0, 1.2, 0.0) == pytest.approx(0.025865 / 0.0096, rel=1e-3)
    celsius = np.arange(0, 71, 5.0)
    vds1 = 8.0e-3 * (1 - 2e-5 * celsius)
    ratio = sensor.ratio_kit(vds1, celsius, 1.25, 1.3)
    a_bulk, offset = sensor.fit_kit_law(celsius, ratio, vds1)
    assert a_bulk == pytest.approx(1.25, rel=1e-6)
    assert offset == pytest.approx(1.3, abs=1e-6)


def test_kit_law_fit_rejects_a_falling_ratio():
    celsius = np.array([0.0, 30.0, 60.0])
    with pytest.raises(ValueError):
        sensor.fit_kit_law(celsius, [4.0, 3.8, 3.6], [8e-3] * 3)


def test_pair_mismatch_lowers_ratio_when_m2_threshold_is_higher():
    print("M1/M2 threshold difference")
    assert sensor.pair_mismatch_gain(1e-3, 27.0, 1.3) == pytest.approx(math.exp(-1e-3 / (1.3 * 0.025865)), rel=1e-4)
    assert sensor.pair_mismatch_gain(-1e-3, 27.0, 1.3) > 1 > sensor.pair_mismatch_gain(1e-3, 27.0, 1.3)


def test_vds1_error_scales_with_thermal_voltage():
    print("V_DS1 error against temperature")
    assert sensor.vds1_with_error(8e-3, 27.0, 0.02) == pytest.approx(8.16e-3)
    assert sensor.vds1_with_error(8e-3, 70.0, 0.02) == pytest.approx(8e-3 * (1 + 0.02 * 343.15 / 300.15))
    moved = sensor.ratio_with_vds1_error(4.0, 8e-3, 27.0, 1.2, 0.02)
    assert moved == pytest.approx(4.0 + 0.025865 / 0.0096 * (1 / 1.02 - 1), rel=1e-4)
    assert moved < 4.0


# CFC equations

def test_bank_weights_and_a_swapped_bank():
    print("trim bank from its bit weights")
    bank = cfc.bank_capacitance([1, 2, 4, 8, 16], stray=0.5)
    assert bank[21] == pytest.approx(21.5)
    assert bank[0] == pytest.approx(0.5)
    swapped = cfc.bank_capacitance([1, 2, 4, 16, 8])
    assert swapped[16] == 8 and swapped[8] == 16


def test_swing_fit_and_lsb():
    print("period against trim capacitance")
    bank = cfc.bank_capacitance(np.array([1, 2, 4, 8, 16]) * 2.5e-15)
    swing = 0.002 / 1e-15
    scale = cfc.period_scale(bank, swing)
    assert scale[16] == 1.0 and scale[31] > 1 > scale[0]
    codes = [16, 0, 31]
    assert cfc.fit_swing(codes, 1.07 * scale[codes], bank) == pytest.approx(swing, rel=1e-9)
    assert cfc.lsb(bank, swing) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        cfc.fit_swing([0, 31], scale[[0, 31]], bank)


def test_mirror_gain_sign():
    print("mirror gain")
    assert cfc.mirror_gain(0.0, 27.0, 1.3) == 1.0
    assert cfc.mirror_gain(1e-3, 0.0, 1.3) < cfc.mirror_gain(1e-3, 70.0, 1.3) < 1


def test_period_law_fit():
    print("period = Q/I + t_d")
    current = np.array([1e-9, 2e-9, 4e-9, 6e-9])
    period = 0.2e-12 / current + 1e-6
    charge, delay = cfc.fit_period_law(current, period)
    assert charge == pytest.approx(0.2e-12, rel=1e-6)
    assert delay == pytest.approx(1e-6, rel=1e-6)
    assert cfc.delay_share(charge, delay, 2e-9) == pytest.approx(2e-15 / 0.202e-12, rel=1e-6)


# Noise estimate

def test_white_noise_over_a_period():
    print("white noise averaged over one period")
    frequency = np.linspace(0.0, 2e6, 400001)
    density = np.full_like(frequency, 1e-14)
    sigma = noise.period_sigma(frequency, density, 1e-9, 1e-4)
    assert sigma == pytest.approx(1e-14 * math.sqrt(1 / 2e-4) / 1e-9, rel=0.01)


def test_noise_rejects_a_garbled_spectrum():
    with pytest.raises(ValueError):
        noise.period_sigma([1.0, 1.0], [1e-14, 1e-14], 1e-9, 1e-4)
    with pytest.raises(ValueError):
        noise.period_sigma([1.0, 2.0], [1e-14, float("nan")], 1e-9, 1e-4)


def test_count_noise():
    print("count noise over 2^10 periods")
    counts = noise.count_sigma(1.0, 10, 0.01, 0.01)
    assert counts == pytest.approx(1024 * math.sqrt(2) * 0.01 / 32)


# Block data

def synthetic_blocks(bow=0.0):
    """Blocks of a converter whose ratio is straight in temperature, with an optional bow of the CFCs."""
    temp = list(np.arange(0.0, 71.0, 5.0))
    i1 = [1e-9 * (1 + 0.02 * t) for t in temp]
    i2 = [a * (3.8 + 0.009 * t) for a, t in zip(i1, temp)]
    rings = []
    for t in blocks.RING_TEMPERATURES:
        ratio = 3.8 + 0.009 * t
        quotient = 0.25 * (1 + bow * (t - 0) * (t - 60) / 900)
        rings.append({"temp": t, "f1": 1e3, "f2": 1e3 * ratio * quotient, "f2f1": ratio * quotient, "i1": 1e-9,
                      "i2": ratio * 1e-9, "i2i1": ratio, "charge1": 2e-13, "charge2": 2e-13})
    return {
        "corner": "synthetic", "vref2": 0.376, "delay_share1": 0.2,
        "dc": {"temp": temp, "i1": i1, "i2": i2, "vds1": [8e-3] * len(temp)},
        "kit_law": {"a_bulk": 1.2, "offset": 1.2},
        "rings": rings,
        "trim": {"bank_f": list(cfc.bank_capacitance(np.array([1, 2, 4, 8, 16]) * 2.5e-15, 1e-14)),
                 "swing_per_f": 2e12},
        "noise": {"period_sigma1": 1e-3, "period_sigma2": 1e-3, "f2f1": 1.0},
    }


def test_block_data_round_trip(tmp_path):
    print("block data written and read")
    path = tmp_path / "blocks.json"
    blocks.save(synthetic_blocks(), path)
    assert blocks.load(path)["trim"]["swing_per_f"] == 2e12


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(blocks.BlockDataError):
        blocks.load(tmp_path / "absent.json")


def test_garbled_block_data_fails():
    print("garbled block file")
    with pytest.raises(blocks.BlockDataError):
        blocks.load(CASES / "model_blocks_garbled.json")


@pytest.mark.parametrize("damage", ["drop_rings", "nan_current", "short_bank", "ring_temperature", "falling_temp"])
def test_damaged_block_data_fails(damage):
    data = synthetic_blocks()
    if damage == "drop_rings":
        del data["rings"]
    elif damage == "nan_current":
        data["dc"]["i1"][3] = float("nan")
    elif damage == "short_bank":
        data["trim"]["bank_f"] = data["trim"]["bank_f"][:31]
    elif damage == "ring_temperature":
        data["rings"][2]["temp"] = 30.0
    else:
        data["dc"]["temp"] = data["dc"]["temp"][::-1]
    with pytest.raises(blocks.BlockDataError):
        blocks.check(json.loads(json.dumps(data)))


# Chain

def test_straight_converter_reads_true():
    print("ideal chain reads the temperature")
    model = chain.Chain(synthetic_blocks())
    errors = model.errors([chain.Draw()], 1, 13, causes=("curvature", "bow"))
    assert np.max(np.abs(errors)) < 1e-6


def test_bow_reads_as_known_error():
    print("a CFC bow read after the two-point trim")
    model = chain.Chain(synthetic_blocks(bow=0.003))
    errors = model.errors([chain.Draw()], 1, 13, causes=("bow",))[0]
    # f2/f1 reads 0.27 % low at 20 C, a ring temperature, against a slope of about 0.24 %/C
    expected = 60 * (3.98 * (1 - 0.003 * 20 * 40 / 900) - 3.8) / 0.54 - 20
    assert expected == pytest.approx(-1.18, abs=0.01)
    assert errors[20] == pytest.approx(expected, rel=1e-3)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)


def test_search_against_hand_worked_sequence():
    print("search over a bank of 0.5 % steps, untrimmed 1.3 % fast")
    ratio = {code: 1.013 / (1 + 0.005 * (code - 16)) for code in range(32)}
    found = sys.modules["model.controller"].search(lambda code: ratio[code], 10, 0.0)
    assert [code for code, _ in found.windows] == [16, 24, 20, 18, 19, 18]
    assert found.code == 18 and found.res == 3 and not found.sat

    class Fixed:
        def cal_ratio(self, celsius, draw=None):
            return np.array([ratio[code] for code in range(32)])

    # code 19 lies nearer 1, so the search ends one code away
    assert chain.search_error(Fixed(), [chain.Draw()], 1) == 1


def test_search_error_takes_the_worst_draw_in_either_order():
    print("worst search error over draws")

    class Two:
        def cal_ratio(self, celsius, draw):
            offset = draw.offset1
            return np.array([(1 + offset) / (1 + 0.005 * (code - 16)) for code in range(32)])

    near, far = chain.Draw(offset1=0.001), chain.Draw(offset1=0.013)
    assert chain.search_error(Two(), [near, far], 1) == chain.search_error(Two(), [far, near], 1) == 1
    assert chain.search_error(Two(), [near, near], 1) == 0


def test_three_sigma_takes_the_worst_temperature_in_either_order():
    print("3 sigma over temperature")
    quiet = np.array([0.1, -0.1, 0.1, -0.1])
    loud = np.array([1.0, -1.0, 1.0, -1.0]) + 0.5
    first = chain.three_sigma(np.column_stack([loud, quiet]))
    second = chain.three_sigma(np.column_stack([quiet, loud]))
    expected = 0.5 + 3 * np.std(loud, ddof=1)
    assert first == pytest.approx(expected) and second == pytest.approx(expected)
    with pytest.raises(ValueError):
        chain.three_sigma(np.zeros((1, 3)))


def test_diode_mismatch_is_mostly_trimmed():
    print("input diode mismatch after the two-point trim")
    model = chain.Chain(synthetic_blocks())
    draw = chain.Draw(diode_delta=1e-3)
    error = model.errors([draw], 1, 13, causes=("diodes",))[0]
    gain = chain.mirror_gain(1e-3, 27.0, 1.3)
    assert abs(1 - gain) > 0.02
    assert np.max(np.abs(error)) < 0.2


# Sweeps

def test_sweeps_record_a_missing_corner_as_a_failure(tmp_path):
    print("sweeps with one corner's block data missing")
    from model import sweeps
    folder = tmp_path / "blocks"
    folder.mkdir()
    for corner in sweeps.CORNERS[:2]:
        data = synthetic_blocks()
        data["corner"] = corner
        blocks.save(data, folder / f"{corner}.json")
    results = tmp_path / "results"
    assert sweeps.main([str(folder), str(results), "--draws", "5"]) == 1
    report = (results / "sweeps.md").read_text()
    assert "## Failures" in report and sweeps.CORNERS[2] in report
    assert len((results / "sweeps_envelope.csv").read_text().splitlines()) == 2 + 2 * 2 * 71
