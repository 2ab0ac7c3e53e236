import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from subvolt.figures import print_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "cic3" / "config.mk"
STAGE = Path("ihp-sg13g2") / "cic3" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = 2


class FlowError(Exception):
    pass


def route_violations(report, metrics):
    """Markers in the detailed router's final report, held to the count that the router logs."""
    count = 0
    boxes = 0
    for number, line in enumerate(Path(report).read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("violation type:"):
            count += 1
        elif text.startswith("bbox = ") and " on Layer " in text:
            boxes += 1
        elif not (text == "" or text.startswith("srcs:") or text.startswith("comment:")):
            raise ValueError(f"{report}:{number}: not a marker line: {line!r}")
    if boxes != count:
        raise ValueError(f"{report}: {count} markers with {boxes} boxes")
    logged = json.loads(Path(metrics).read_text()).get("detailedroute__route__drc_errors")
    if isinstance(logged, bool) or not isinstance(logged, int):
        raise ValueError(f"{metrics}: no final violation count")
    if logged != count:
        raise ValueError(f"{report} holds {count} markers, the router logged {logged}")
    return count


def corner_slack(report):
    """Worst setup and hold slack in ns, each the worse of the slow and fast corners."""
    slack = {}
    for number, line in enumerate(Path(report).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ValueError(f"{report}:{number}: not 'corner check slack': {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise ValueError(f"{report}:{number}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{report}:{number}: slack {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{report}:{number}: slack {fields[2]!r} is not finite")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ValueError(f"{report}: no slack for {', '.join(missing)}")
    return {check: min(slack[(corner, check)] for corner in CORNERS) for check in CHECKS}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    # abc hangs under a long TMPDIR where TERM is unset, as under signoff
    env = dict(os.environ, TMPDIR="/tmp")
    # end at finish (route, final report, gds) and leave out make lvs: as installed on ihp-sg13g2
    # it compares nothing, writing 'LVS not supported on this platform' in place of a result
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines() if "ERROR" in line or "Error" in line]
        raise FlowError(f"the flow stopped with exit code {status} ({log}): " + " | ".join(errors[-3:]))
    if not (work / "results" / STAGE / "6_final.gds").is_file():
        raise FlowError(f"the flow left no final gds in {work / 'results' / STAGE}")


def figures(work):
    violations = route_violations(work / "reports" / STAGE / "5_route_drc.rpt",
                                  work / "logs" / STAGE / "5_2_route.json")
    slack = corner_slack(work / "reports" / STAGE / "6_corner_slack.rpt")
    return {"route_violations": violations, "setup_slack_ns": slack["setup"], "hold_slack_ns": slack["hold"]}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cic_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    def flow_figures():
        run_flow(work)
        return figures(work)

    return print_figures(flow_figures, (FlowError, OSError, ValueError), digits=10)


if __name__ == "__main__":
    sys.exit(main())
