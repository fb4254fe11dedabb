"""Controller co-simulation smoke test"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"


def read_figures(log):
    """Take `name = number` lines from an ngspice log."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_read_figures_parses_and_rejects():
    figures = read_figures("dout_code = 6.500000e+01\nnoise line\ndone_level = 1.0\n")
    assert figures == {"dout_code": 65.0, "done_level": 1.0}
    assert read_figures("dout_code = garbled\n") == {}


@pytest.fixture(scope="module")
def smoke_log(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    # build the wrapper and the controller
    print("building the co-simulated controller")
    subprocess.run(["sh", str(ROOT / "scripts" / "build_cosim.sh")], check=True)

    # run the deck in its own folder beside a copy of the controller
    # ngspice lowercases the deck, file names in d_cosim's arguments too, so the controller is named
    # relative to the run folder: an absolute path with capitals is silently not found.
    folder = tmp_path_factory.mktemp("cosim_smoke")
    shutil.copy(ROOT / "build" / "cosim" / "ctrl_cosim.vvp", folder / "ctrl_cosim.vvp")
    deck = folder / "cosim_smoke.sp"
    deck.write_text(DECK.read_text())
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_smoke_readout_and_done(smoke_log):
    figures = read_figures(smoke_log)
    for name in ("dout_code", "done_level", "cal_level", "sat_level"):
        assert name in figures, f"{name} missing from the ngspice log"

    # 64 periods of clk1 at a clock ratio of 1.02
    assert figures["dout_code"] == 65
    assert figures["done_level"] == 1
    assert figures["cal_level"] == 0
    assert figures["sat_level"] == 0
