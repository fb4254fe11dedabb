#!/usr/bin/env python3
# Controller reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"reset: missing simulator {tool}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "ctrl_reset_tb.vvp"

    # Find the kit's cell models
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = Path(environment["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / name).is_file():
            sys.exit(f"reset: missing kit model {models / name}")

    # Build and run the test
    command = ["iverilog", "-g2012", "-s", "ctrl_reset_tb", "-o", str(image),
               "-c", str(ROOT / "sim/kit_cells.f"), str(ROOT / "sim/ctrl_reset_tb.sv"),
               str(ROOT / "rtl/sultdc_ctrl.sv"), str(ROOT / "rtl/sultdc_clock_gate.sv")]
    print("reset: " + " ".join(command), flush=True)
    subprocess.run(command, check=True, env=environment)
    completed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / "reset.log").write_text(completed.stdout + completed.stderr)
    for line in completed.stdout.splitlines():
        if not line.startswith("unknown_outputs"):
            print("reset: " + line, flush=True)
    if completed.returncode != 0:
        sys.exit(f"reset: vvp failed (exit {completed.returncode})")

    # Pass the figure on only from a run that finished cleanly
    found = FIGURE.findall(completed.stdout)
    if len(found) != 1:
        sys.exit("reset: the test printed no figure")
    if "error:" in completed.stdout:
        sys.exit("reset: the test reported an error")
    print(f"unknown_outputs = {found[0]}")


if __name__ == "__main__":
    main()
