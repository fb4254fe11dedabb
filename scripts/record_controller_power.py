#!/usr/bin/env python3
"""Record the controller's weighted power against a continuous window"""
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "results" / "controller_power.md"
CORNER = "tt_27C_1v80"
CHECK_PERIODS = 64
LIMIT_PCT = 10.0
RUN = ROOT / "build" / "signoff" / "sultdc.sim.power" / "spec" / "power" / CORNER
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?\d+)?)$")

STATES = {
    "cal_wait": "cal, waiting (START and the pauses)",
    "cal_count": "cal, counting (the six search windows)",
    "cal_turn": "cal, window ends, drains and starts",
    "read_count": "readout, counting",
    "read_turn": "readout, settling pause, window start and end",
}


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def elapsed(path):
    """ngspice's own time for one run, from its log; the run is single-threaded, so this is its CPU time."""
    match = re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)", path.read_text()) if path.exists() else None
    if not match:
        sys.exit(f"record: no run time in {path}")
    return float(match.group(1))


def main():
    # run the bench with one long window beside the state windows
    # signoff sim exits non-zero when the row is missed, so the bench's own log decides whether it ran.
    if "--from-last-run" not in sys.argv[1:]:
        command = ["signoff", "sim", "signoff/sultdc.toml", "power", "--corner", CORNER]
        print("record: " + " ".join(command) + f" with POWER_CHECK_PERIODS={CHECK_PERIODS}", flush=True)
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                   env=dict(os.environ, POWER_CHECK_PERIODS=str(CHECK_PERIODS)))
        sys.stdout.write(completed.stdout)
        sys.stderr.write(completed.stderr)
    try:
        figures = figures_of((RUN / "command.log").read_text())
    except OSError as error:
        sys.exit(f"record: {error}")
    needed = ["avg_nw", "analog_nw", "controller_nw", "controller_leakage_nw", "check_continuous_fj",
              "check_weighted_fj", "check_error_pct", "check_periods", "cpu_s", "flow_cpu_s", "analog_cpu_s"]
    missing = [name for name in needed if name not in figures]
    if missing:
        sys.exit(f"record: the bench printed no {', '.join(missing)}")

    # write the record
    stamp = datetime.date.today().isoformat()
    error = figures["check_error_pct"]
    verdict = "within" if abs(error) <= LIMIT_PCT else "outside"
    rows = [f"| {name} | {about} | {figures.get(f'periods_{name}', 0):.0f} | "
            f"{1e-3 * figures.get(f'energy_{name}_fj', float('nan')):.2f} | "
            f"{figures.get(f'check_periods_{name}', 0):.0f} |"
            for name, about in STATES.items() if f"periods_{name}" in figures]
    long_window = elapsed(RUN / "window_continuous" / "stdout.log")
    text = f"""# Controller power by state windows

The power bench (benches/power.py) counts the routed controller on VDDA at transistor level. It routes the
controller through the stock flow in its own run folder, runs the routed netlist through a whole N = 10
conversion in Icarus at the ring periods that its analog run measured, and labels every clk1 period of that
conversion by phase (cal or readout) and by whether the clk2 counter moves in it. Periods within three of a
change of label are turns. The routed netlist, every cell from the kit's transistor netlist with each net's
SPEF capacitance, then runs a few periods of each label at transistor level, started from the gate-level
state by an initial condition on one storage node of every flop. At the end of each window every flop must
hold the value that the gate-level run gives it at the same clock edge, or the bench fails. The conversion's
controller energy is each label's mean energy a period times the periods that the conversion spends in it.

The clocks reach the controller through a buf_2 each, with 20 ns edges at its input. Each buf_2 has a twin on
its own supply that drives only the 5 fF that the analog deck already loads each clock with, and the
controller is charged its buffer's charge less the twin's. The cal and trim outputs drive a buf_1 input and
10 fF each. The leakage figure is the controller's mean supply current in the middle halves of the stretches
without a clock edge.

Each ring edge carries a PWL corner every nanosecond from 6 to 16 ns after it starts, while the clock trees
and flops switch. With the steps that ngspice takes there on its own (tmax a fifth of a period), the kit's
flops, whose inner nodes have no junction capacitance in the kit's netlists, lost their state at a falling
clock edge, and the state check at the window's end failed. A 2 ns grid was not enough.

## Weighting against a continuous run

You check the weighting with `python3 scripts/record_controller_power.py`, which runs
`signoff sim signoff/sultdc.toml power --corner {CORNER}` with POWER_CHECK_PERIODS={CHECK_PERIODS}. The bench
then also runs {figures['check_periods']:.0f} periods in one piece, centred on a turn between two search
windows (a window's end, its drain, the pause and the next window's start), and compares its energy with the
state weighting of the same periods. The agreement must be within {LIMIT_PCT:.0f} %. signoff sim exits non-zero
while the power row is missed, so the script reads the figures from the bench's own log, and
`--from-last-run` writes this record again from the last run's log without running it.

| Figure | Value |
|---|---|
| Continuous run, {figures['check_periods']:.0f} periods from period {figures.get('check_first_period', 0):.0f} | {1e-3 * figures['check_continuous_fj']:.1f} pJ |
| State weighting of the same periods | {1e-3 * figures['check_weighted_fj']:.1f} pJ |
| Difference | {error:+.2f} % ({verdict} the {LIMIT_PCT:.0f} % bound) |

## States of the conversion

| Label | Periods of | Periods in the conversion | Energy a period (pJ) | Periods in the continuous run |
|---|---|---|---|---|
{chr(10).join(rows)}

## Figures of the run

| Figure | Value |
|---|---|
| avg_nw (analog top and controller) | {figures['avg_nw']:.1f} nW |
| analog_nw | {figures['analog_nw']:.1f} nW |
| controller_nw | {figures['controller_nw']:.1f} nW |
| controller_leakage_nw | {figures['controller_leakage_nw']:.2f} nW |
| CPU time of the run | {figures['cpu_s'] / 60:.1f} min, {long_window / 60:.1f} of them in the long window |
| CPU time of the flow and of the analog run | {figures['flow_cpu_s'] / 60:.1f} min, {figures['analog_cpu_s'] / 60:.1f} min |

The analog top is its schematic with the drawn core extracted, and the controller is the routed netlist at
transistor level. Generated by scripts/record_controller_power.py on {stamp} ({CORNER}).
"""
    OUTPUT.write_text(text)
    print(f"record: wrote {OUTPUT.relative_to(ROOT)}")
    if verdict != "within":
        sys.exit(f"record: the state weighting is {error:+.2f} % off the continuous run")


if __name__ == "__main__":
    main()
