import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/lufdex_seq/base"
CORNERS = ("slow", "fast")
THREADS = 2

_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_SLACK = re.compile(r"^(\w+) (setup|hold) (\S+)$")


class FlowError(RuntimeError):
    pass


def work_folder() -> Path:
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def run_flow(work: Path) -> None:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Start from an empty folder, because make would keep stale results of an older RTL or SDC.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish",
    ]
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"make stopped with status {status}, see {work / 'make.log'}")


def route_violations(work: Path) -> int:
    log = work / "logs" / DESIGN / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log}: no route log")
    counts = _VIOLATIONS.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log}: no violation count")
    return int(counts[-1])


def corner_slacks(work: Path) -> dict:
    report = work / "reports" / DESIGN / "corner_slack.rpt"
    if not report.is_file():
        raise FlowError(f"{report}: no slack report")
    slacks = {}
    for line in report.read_text().splitlines():
        found = _SLACK.match(line.strip())
        if not found:
            raise FlowError(f"{report}: unread line '{line}'")
        corner, check, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{report}: {corner} {check} is '{value}'") from None
        # worst_slack gives a huge value when a corner has no constrained path.
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{report}: {corner} {check} has no timed path")
        slacks[(corner, check)] = number
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{report}: no slack for {', '.join(missing)}")
    return slacks


def design_size(work: Path) -> tuple:
    report = work / "logs" / DESIGN / "6_report.json"
    if not report.is_file():
        raise FlowError(f"{report}: no final report")
    metrics = json.loads(report.read_text())
    try:
        return metrics["finish__design__instance__count__stdcell"], metrics["finish__design__instance__area__stdcell"]
    except KeyError as missing:
        raise FlowError(f"{report}: no {missing}") from None


def main() -> int:
    work = work_folder()
    try:
        run_flow(work)
        violations = route_violations(work)
        slacks = corner_slacks(work)
        cells, area = design_size(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"setup_slack_ns = {min(slacks[(corner, 'setup')] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[(corner, 'hold')] for corner in CORNERS):.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
