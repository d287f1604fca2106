#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow.py : stock OpenROAD flow of sar_cal and its figures
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow_reports import ReportError, routed_violations, violations, worst_slack

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/sar_cal/base"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Start from an empty folder, as make would keep a stage whose log is left.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=540)
        except FileNotFoundError as error:
            raise ReportError(f"{error.filename} is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise ReportError("the flow ran past 9 minutes") from error
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with exit {result.returncode}, see {work / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "sar_flow"
    try:
        run_flow(work)
        reports = work / "reports" / STAGES
        slack = {(check, corner): worst_slack(read(reports / f"sar_{check}_{corner}.rpt"), check, corner)
                 for check in ("setup", "hold") for corner in CORNERS}
        left = violations(read(reports / "5_route_drc.rpt"))
        logged = routed_violations(read(work / "logs" / STAGES / "5_2_route.json"))
        if left != logged:
            raise ReportError(f"the routing report lists {left} violations and its metrics {logged}")
    except ReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    for (check, corner), value in slack.items():
        print(f"{check}_slack_{corner}_ns = {value:.3f}")
    print(f"setup_slack_ns = {min(slack['setup', corner] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slack['hold', corner] for corner in CORNERS):.3f}")
    print(f"drc_violations = {left}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
