"""Supply bench arithmetic tests

These run the supply deck's closing arithmetic, the lines from its reading to the end of its control
section, in ngspice on f2/f1 values with known answers.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "supply.sp"


def arithmetic():
    """The deck's lines from the reading to the end of its control section."""
    text = DECK.read_text()
    start = text.index("* the reading D'/2^N, readout f2/f1 over cal f2/f1")
    return text[start:text.index(".endc", start)]


def run(tmp_path, ratios, corner_c=27, warm_c=37):
    """Runs the arithmetic on seven f2/f1 values: readout and cal at three supplies, then readout warm."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "arithmetic.sp"
    deck.write_text("* supply arithmetic\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                    f"set ratios = ( {' '.join(str(r) for r in ratios)} )\n"
                    f'set corner_c = "{corner_c}"\nset warm_c = "{warm_c}"\n'
                    + arithmetic() + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.M))
    return {name: float(value) for name, value in figures.items()}, output


def test_readout_spread_over_the_slope(tmp_path):
    # Readings 1.03, 1.02 and 1.01 with cal at 1; slope (1.045 - 1.02)/10 = 0.0025 /C.
    # Spread 0.02 over 0.0025 /C over 0.36 V is 22.22 C/V.
    figures, _ = run(tmp_path, [1.03, 1.0, 1.02, 1.0, 1.01, 1.0, 1.045])
    assert figures["slope_per_c"] == pytest.approx(0.0025, rel=1e-4)
    assert figures["sensitivity_c_per_v"] == pytest.approx(22.222, rel=1e-3)
    assert figures["readout_c_per_v"] == pytest.approx(22.222, rel=1e-3)


def test_highest_reading_at_either_end(tmp_path):
    low_first, _ = run(tmp_path, [1.01, 1.0, 1.02, 1.0, 1.03, 1.0, 1.045])
    high_first, _ = run(tmp_path, [1.03, 1.0, 1.02, 1.0, 1.01, 1.0, 1.045])
    middle, _ = run(tmp_path, [1.02, 1.0, 1.03, 1.0, 1.01, 1.0, 1.055])
    assert low_first["sensitivity_c_per_v"] == pytest.approx(22.222, rel=1e-3)
    assert high_first["sensitivity_c_per_v"] == pytest.approx(22.222, rel=1e-3)
    # peak to peak, 1.03 - 1.01, with the mid supply highest
    assert middle["sensitivity_c_per_v"] == pytest.approx(22.222, rel=1e-3)


def test_cal_ratio_divides_the_readout(tmp_path):
    # Equal readouts at 1.02 over cal 1.01, 1.00 and 0.99: readings 1.009901, 1.02, 1.030303,
    # spread 0.020402 over 0.0025 /C over 0.36 V is 22.67 C/V; cal over readout would read 21.79.
    figures, _ = run(tmp_path, [1.02, 1.01, 1.02, 1.0, 1.02, 0.99, 1.045])
    assert figures["reading_low"] == pytest.approx(1.009901, rel=1e-5)
    assert figures["reading_high"] == pytest.approx(1.030303, rel=1e-5)
    assert figures["sensitivity_c_per_v"] == pytest.approx(22.669, rel=1e-3)
    assert figures["readout_c_per_v"] == pytest.approx(0.0, abs=1e-6)


def test_slope_from_a_cooler_run(tmp_path):
    # At ff the second run sits ten degrees lower; f2/f1 still rises with temperature.
    figures, _ = run(tmp_path, [1.13, 1.0, 1.12, 1.0, 1.11, 1.0, 1.095], corner_c=70, warm_c=60)
    assert figures["slope_per_c"] == pytest.approx(0.0025, rel=1e-4)
    assert figures["sensitivity_c_per_v"] == pytest.approx(22.222, rel=1e-3)


@pytest.mark.parametrize("ratios", [[1.03, 1.0, 1.02, 1.0, 1.01, 1.0],
                                    [1.03, 1.0, "nan?", 1.0, 1.01, 1.0, 1.045]], ids=["missing", "garbled"])
def test_missing_or_garbled_ratio_fails(tmp_path, ratios):
    figures, output = run(tmp_path, ratios)
    # signoff voids a run on any ngspice error
    assert "Error" in output
    assert "sensitivity_c_per_v" not in figures
