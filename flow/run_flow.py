#!/usr/bin/env python3
# ==============================================================================
# run_flow.py  kf_encoder through the stock OpenROAD flow
# ==============================================================================
"""Run kf_encoder from RTL to GDS in the stock OpenROAD flow, then print its
period, derate, worst slacks, routing violations, cell area and cell count.

    python3 flow/run_flow.py

The flow works in $SIGNOFF_DIR/flow in a sign-off run, in build/flow
otherwise, and that folder is emptied first. NUM_CORES sets OpenROAD's
threads (2 unless set).
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "kf_encoder"


class FlowError(RuntimeError):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def run(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home}/Makefile missing")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs under a long TMPDIR when TERM is unset or dumb
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("NUM_CORES", "2")

    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow stopped with status {status} after "
                        f"{minutes:.1f} min, see {log}")
    print(f"flow finished in {minutes:.1f} min", file=sys.stderr)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def metrics(path):
    if not path.is_file():
        raise FlowError(f"{path}: file missing")
    table = json.loads(path.read_text())
    table["_path"] = path
    return table


def metric(table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{table['_path']}: {key} missing or not a number ({value!r})")
    return value


def constraints(sdc):
    """Clock period and derate as the flow wrote them in its final SDC."""
    if not sdc.is_file():
        raise FlowError(f"{sdc}: file missing")
    text = sdc.read_text()
    periods = re.findall(r"^create_clock .*-period (\S+) .*\{clk\}", text, re.M)
    if len(periods) != 1:
        raise FlowError(f"{sdc}: {len(periods)} clocks on clk, one expected")
    derates = {}
    for line in text.splitlines():
        words = line.split()
        # only derates on every delay type and every object count
        if words[:1] == ["set_timing_derate"] and len(words) == 3:
            derates[words[1]] = float(words[2])
    if set(derates) != {"-early", "-late"}:
        raise FlowError(f"{sdc}: no early and late derate on every delay")
    percent = min(derates["-late"] - 1, 1 - derates["-early"]) * 100
    return float(periods[0]), round(percent, 3)


def markers(report):
    """Violations in the detailed router's final DRC report."""
    if not report.is_file():
        raise FlowError(f"{report}: file missing")
    return sum(1 for line in report.read_text().splitlines()
               if line.lstrip().startswith("violation type:"))


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    if not (results / "6_final.gds").is_file():
        raise FlowError(f"{results}/6_final.gds missing")
    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    if metric(final, "finish__flow__errors__count"):
        raise FlowError(f"{logs}/6_report.json: the flow logged errors")

    period, derate = constraints(results / "6_final.sdc")
    violations = markers(reports / "5_route_drc.rpt")
    if violations != metric(route, "detailedroute__route__drc_errors"):
        raise FlowError("5_route_drc.rpt and 5_2_route.json differ on the "
                        "count of violations")

    # OpenSTA's worst slack without a corner is the worst over slow and fast.
    # Fillers are not counted, and the kit has no tap cells.
    return {
        "period_ns":        period,
        "derate_pct":       derate,
        "setup_slack_ns":   metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns":    metric(final, "finish__timing__hold__ws"),
        "route_violations": violations,
        "area_um2":         metric(final, "finish__design__instance__area__stdcell"),
        "cells":            metric(final, "finish__design__instance__count__stdcell"),
    }


def main():
    work = work_folder()
    try:
        run(work)
        values = figures(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        text = f"{value:g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
