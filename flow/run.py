#!/usr/bin/env python3
# sultdc_ctrl through the stock OpenROAD flow

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
DESIGN = "sky130hd/sultdc_ctrl/base"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
THREADS = 2

DRC_KEY = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


class FlowError(Exception):
    pass


def parse_route_violations(metrics_text, report_text):
    """Violations after detailed routing, from the metrics, checked against the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    if DRC_KEY not in metrics:
        raise FlowError(f"route metrics lack {DRC_KEY}")
    count = metrics[DRC_KEY]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics give {DRC_KEY} = {count!r}")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"DRC report lists {listed} violations, metrics {count}")
    return count


def parse_slack(text):
    """Corner name, worst setup and worst hold slack from one run of flow/sta.tcl."""
    corner = None
    slack = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("sta corner "):
            corner = line.split()[2]
        elif line == "sta done":
            done = True
        elif match := SLACK.match(line):
            if match[1] in slack:
                raise FlowError(f"second worst {match[1]} slack in one report")
            slack[match[1]] = float(match[2])
        elif line.startswith("worst slack"):
            raise FlowError(f"unparsed slack line: {line}")
    if corner is None or not done or set(slack) != {"max", "min"}:
        raise FlowError(f"incomplete STA report (corner {corner}, slack {sorted(slack)}, done {done})")
    return corner, slack["max"], slack["min"]


def worst(results):
    """Worst setup and hold over the corners' (corner, setup, hold) results."""
    if not results:
        raise FlowError("no corner reported")
    return min(result[1] for result in results), min(result[2] for result in results)


def run_flow(flow_home, pdk_root, work=WORK, threads=THREADS):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, SULTDC_ROOT=str(ROOT), FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    print("flow: " + " ".join(command), flush=True)

    # Keep the whole log, and show the step timings as they come
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Elapsed time") or "Took" in line:
                print("flow: " + line.rstrip(), flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow stopped (make exit {status}), see {work / 'make.log'}")


def run_sta(pdk_root, work=WORK):
    results = []
    final = work / "results" / DESIGN
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for name, corner in CORNERS.items():
        environment = dict(os.environ, CORNER_NAME=name,
                           CORNER_LIB=str(library / f"sky130_fd_sc_hd__{corner}.lib"),
                           FINAL_ODB=str(final / "6_final.odb"), FINAL_SPEF=str(final / "6_final.spef"),
                           FINAL_SDC=str(final / "6_final.sdc"))
        completed = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                    str(ROOT / "flow/sta.tcl")], env=environment,
                                   capture_output=True, text=True)
        (work / f"sta_{name}.log").write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0:
            raise FlowError(f"STA at {name} failed (exit {completed.returncode})")
        result = parse_slack(completed.stdout)
        if result[0] != name:
            raise FlowError(f"STA at {name} reported corner {result[0]}")
        print(f"flow: {name} ({corner}) setup {result[1]:.4f} ns, hold {result[2]:.4f} ns", flush=True)
        results.append(result)
    return results


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="sultdc_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, default=WORK, help=f"run folder, emptied first (default {WORK})")
    parser.add_argument("--no-sta", action="store_true", help="route only, without the corners' timing")
    parser.add_argument("--threads", type=int, default=THREADS, help=f"NUM_CORES of the flow (default {THREADS})")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    work = options.work.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool {tool}")
        if not (flow_home / "Makefile").exists():
            raise FlowError(f"no flow at {flow_home}")
        run_flow(flow_home, pdk_root, work, options.threads)

        # Read the routed design's violations and each corner's slack
        logs = work / "logs" / DESIGN
        reports = work / "reports" / DESIGN
        for path in (logs / "5_2_route.json", reports / "5_route_drc.rpt"):
            if not path.exists():
                raise FlowError(f"missing {path}")
        violations = parse_route_violations((logs / "5_2_route.json").read_text(),
                                            (reports / "5_route_drc.rpt").read_text())
        if not options.no_sta:
            setup, hold = worst(run_sta(pdk_root, work))
    except FlowError as error:
        sys.exit(f"flow: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU s in the flow{'' if options.no_sta else ' and STA'}",
          flush=True)
    print(f"route_violations = {violations}")
    if not options.no_sta:
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
