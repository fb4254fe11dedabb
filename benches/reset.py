#!/usr/bin/env python3
# Controller reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from logic import RTL, kit_environment  # noqa: E402

FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"reset: missing simulator {tool}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "ctrl_reset_tb.vvp"

    # Build and run the test
    environment = kit_environment("reset")
    command = ["iverilog", "-g2012", "-s", "ctrl_reset_tb", "-o", str(image),
               "-c", str(ROOT / "sim/kit_cells.f"), str(ROOT / "sim/ctrl_reset_tb.sv")]
    command += [str(ROOT / path) for path in RTL]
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
