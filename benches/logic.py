#!/usr/bin/env python3
# Controller logic bench

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.controller import readout, search  # noqa: E402

RTL = ["rtl/sultdc_ctrl.sv", "rtl/sultdc_clock_gate.sv"]
T1_CAL = 1000.0
SEED = 9

# Controller parameters: the product's and the co-simulation wrapper's
CONFIGS = {
    "product": {"STEP_LOG2": 10, "N_BASE": 10, "SETTLE": 16, "START": 1536},
    "cosim": {"STEP_LOG2": 4, "N_BASE": 6, "SETTLE": 16, "START": 16},
}

OPEN = re.compile(r"^open at ([\d.]+) ns code (\d+) cal ([01]) phase ([\d.]+)$")
READ = re.compile(r"^read at ([\d.]+) ns code (\d+) cal ([01]) count (\d+)$")
RESULT = re.compile(r"^result code (\d+) res (-?\d+) sat ([01]) dout (\d+) done ([01]) cal ([01])$")


@dataclass
class Case:
    name: str
    ratio: float
    trim_step: float = 0.0045
    readout_ratio: float = 1.15
    nsel: int = 0
    offset: float = 0.37
    config: str = "product"
    glitch: tuple = None
    drop: tuple = None
    pending: str = ""

    @property
    def t2_mid(self):
        return T1_CAL / self.ratio

    def clk2_period(self, code):
        # Same expression as the testbench's, so both round alike
        return self.t2_mid * (1.0 + self.trim_step * (float(code) - 16.0))

    def ratio_at_code(self, code):
        return T1_CAL / self.clk2_period(code)

    @property
    def t1_readout(self):
        return self.readout_ratio * self.t2_mid


@dataclass
class Run:
    opens: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    result: tuple = None
    errors: list = field(default_factory=list)


def cases():
    rng = np.random.default_rng(SEED)
    start_ns = (CONFIGS["product"]["START"] + 3) * T1_CAL
    listed = []

    # Clocks within half a percent in cal, random phase
    for index in range(8):
        listed.append(Case(f"near_match_{index}", ratio=1.0 + rng.uniform(-0.005, 0.005),
                           trim_step=rng.uniform(0.003, 0.006), offset=rng.uniform(0, 900),
                           readout_ratio=rng.uniform(1.0, 1.3)))

    # Codes pinned at either end
    listed.append(Case("pinned_high", ratio=1.10, trim_step=0.004))
    listed.append(Case("pinned_high_edge", ratio=1.072, trim_step=0.0045, offset=610.0))
    listed.append(Case("pinned_low", ratio=0.90, trim_step=0.004))
    listed.append(Case("pinned_low_edge", ratio=0.9285, trim_step=0.0045, offset=77.0))

    # Each readout length
    for nsel, ratio_readout in enumerate((1.0, 1.1, 1.2, 1.3)):
        listed.append(Case(f"nsel_{nsel}", ratio=1.0 + 0.002 * (nsel - 1.5), nsel=nsel,
                           readout_ratio=ratio_readout, offset=150.0 + 200.0 * nsel))

    # Power-good glitch in the second search window, drop in the readout and in a drain
    listed.append(Case("pgood_glitch", ratio=1.003, glitch=(start_ns + 1500.0 * T1_CAL + 333.3, 40.0)))
    listed.append(Case("pgood_drop_readout", ratio=0.996, nsel=1,
                       drop=(start_ns + 6800.0 * T1_CAL + 41.0, 25.0 * T1_CAL)))
    listed.append(Case("pgood_drop_drain", ratio=1.001,
                       drop=(start_ns + 2056.5 * T1_CAL, 3.0 * T1_CAL)))

    # Co-simulation wrapper's short windows
    for index in range(4):
        listed.append(Case(f"cosim_{index}", ratio=1.0 + rng.uniform(-0.04, 0.04), config="cosim",
                           trim_step=rng.uniform(0.003, 0.006), offset=rng.uniform(0, 900),
                           readout_ratio=rng.uniform(1.0, 1.3)))

    # Seeded random ratios
    for index in range(10):
        listed.append(Case(f"random_{index}", ratio=rng.uniform(0.94, 1.06),
                           trim_step=rng.uniform(0.003, 0.006), offset=rng.uniform(0, 900),
                           readout_ratio=rng.uniform(1.0, 1.3), nsel=int(rng.integers(0, 4))))
    return listed


def kit_environment(bench="logic"):
    """Environment that names the kit for sim/kit_cells.f, whose models must be there."""
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = Path(environment["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / name).is_file():
            sys.exit(f"{bench}: missing kit model {models / name}")
    return environment


def build(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: missing simulator {tool}")
    environment = kit_environment()
    images = {}
    for name, params in CONFIGS.items():
        image = workdir / f"ctrl_tb_{name}.vvp"
        command = ["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(image)]
        command += [f"-Pctrl_tb.{key}={value}" for key, value in params.items()]
        command += ["-c", str(ROOT / "sim/kit_cells.f"), str(ROOT / "sim/ctrl_tb.sv")]
        command += [str(ROOT / path) for path in RTL]
        print("logic: " + " ".join(command), flush=True)
        subprocess.run(command, check=True, env=environment)
        images[name] = image
    return images


def simulate(image, case, workdir):
    args = [
        f"+t1_cal={T1_CAL:.6f}", f"+t1_readout={case.t1_readout:.9f}",
        f"+t2_mid={case.t2_mid:.9f}", f"+trim_step={case.trim_step:.9f}",
        f"+clk2_offset={case.offset:.6f}", f"+nsel={case.nsel}",
    ]
    if case.glitch:
        args += [f"+glitch_at={case.glitch[0]:.3f}", f"+glitch_ns={case.glitch[1]:.3f}"]
    if case.drop:
        args += [f"+drop_at={case.drop[0]:.3f}", f"+drop_ns={case.drop[1]:.3f}"]
    completed = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True,
                               cwd=workdir)
    (workdir / f"{case.name}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        sys.exit(f"logic: vvp failed on {case.name} (exit {completed.returncode})")
    return parse(completed.stdout)


def parse(text):
    run = Run()
    for line in text.splitlines():
        if line.startswith("reset at"):
            run.opens, run.reads = [], []
        elif match := OPEN.match(line):
            run.opens.append((int(match[2]), int(match[3]), float(match[4])))
        elif match := READ.match(line):
            run.reads.append((int(match[2]), int(match[3]), int(match[4])))
        elif match := RESULT.match(line):
            run.result = tuple(int(value) for value in match.groups())
        elif line.startswith("error:"):
            run.errors.append(line)
    return run


def check(case, run):
    """Mismatches against the model, and whether res and dout were exact.

    Codes and sat must equal the model's. A window count, res and dout may be one count off,
    which a clk2 phase that the model does not know can give.
    """
    params = CONFIGS[case.config]
    if run.result is None:
        return (run.errors or ["no result line"]), False
    problems = list(run.errors)
    code, res, sat, dout, done, cal = run.result
    cal_opens = [entry for entry in run.opens if entry[1] == 1]
    readout_opens = [entry for entry in run.opens if entry[1] == 0]
    if len(cal_opens) != 6 or len(readout_opens) != 1:
        return problems + [f"{len(cal_opens)} search windows and {len(readout_opens)} readouts"], False

    expected = search(case.ratio_at_code, params["STEP_LOG2"], cal_opens[0][2])
    simulated = [(entry[0], entry[2]) for entry in run.reads if entry[1] == 1]
    if [window[0] for window in simulated] != [window[0] for window in expected.windows]:
        problems.append(f"codes {[w[0] for w in simulated]}, model {[w[0] for w in expected.windows]}")
    if code != expected.code:
        problems.append(f"code {code:05b}, model {expected.code:05b}")
    if bool(sat) != expected.sat:
        problems.append(f"sat {sat}, model {int(expected.sat)}")
    counts = [window[1] for window in simulated]
    if len(counts) != 6 or any(abs(count - window[1]) > 1
                               for count, window in zip(counts, expected.windows)):
        problems.append(f"counts {counts}, model {[w[1] for w in expected.windows]}")
    if abs(res - expected.res) > 1:
        problems.append(f"res {res}, model {expected.res}")

    # The readout phase comes from the testbench, since the model does not follow clk1's change
    readout_ratio = case.t1_readout / case.clk2_period(code)
    expected_dout = readout(readout_ratio, params["N_BASE"] + case.nsel, readout_opens[0][2])
    if abs(dout - expected_dout) > 1:
        problems.append(f"dout {dout}, model {expected_dout}")
    if not done or cal:
        problems.append(f"done {done}, cal {cal} at the end")
    exact = res == expected.res and dout == expected_dout
    return problems, exact


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    images = build(workdir)

    failures = 0
    exact_cases = 0
    misses = []
    listed = cases()
    for number, case in enumerate(listed, 1):
        run = simulate(images[case.config], case, workdir)
        problems, exact = check(case, run)
        failures += len(problems)
        exact_cases += exact
        status = "ok" if not problems else "FAIL " + "; ".join(problems)
        if problems:
            misses.append(case.name)
        result = run.result or ()
        print(f"logic: [{number}/{len(listed)}] {case.name} ratio {case.ratio:.5f} "
              f"step {100 * case.trim_step:.3f} % result {result}: {status}", flush=True)

    print(f"logic: res and dout equal to the model's in {exact_cases} of {len(listed)} cases")
    if misses:
        print("logic: listed misses: " + ", ".join(misses))
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
