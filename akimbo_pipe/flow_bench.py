"""The logic through the kit's stock OpenROAD flow: route violations, slack at slow and fast, power at typical."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .ngspice import NUMBER, BenchError, cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")


def read(path: Path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(log: str, drc: str):
    """Violations left by the last detailed-routing iteration, which the DRC report must agree with."""
    if "Complete detail routing." not in log:
        raise BenchError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("no violation count in the detailed-routing log")
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if int(counts[-1]) != listed:
        raise BenchError(f"the routing log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def worst_slack(text: str, side: str):
    """The one 'worst slack max|min' line of a corner's report, in ns."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise BenchError("the report's time unit is not 1ns")
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one worst {side} slack, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise BenchError(f"worst {side} slack is not a number: {found[0]}")
    return float(found[0])


def total_power_mw(text: str):
    if "Power (Watts)" not in text:
        raise BenchError("no power table in Watts")
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one total power row, found {len(found)}")
    return float(found[0][3]) * 1e3


def figures(reports: Path):
    """Every figure from one run's reports, worst over the slow and fast corners."""
    values = {"route_violations": route_violations(read(reports / "5_2_route.log"),
                                                   read(reports / "5_route_drc.rpt"))}
    for corner in CORNERS:
        text = read(reports / f"{corner}.log")
        if "[ERROR" in text:
            raise BenchError(f"OpenROAD error in {reports / f'{corner}.log'}")
        unchecked = re.search(r"^Warning: There (?:is|are) .*$", text, re.M)
        if unchecked:
            raise BenchError(f"check_setup at {corner}: {unchecked.group(0)}")
        values[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        values[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
    values["setup_slack_ns"] = min(values[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    values["hold_slack_ns"] = min(values[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    values["power_mw"] = total_power_mw(read(reports / "typical.log"))
    return values


def measure():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    run = Path(folder) / "flow"
    result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(run)], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"flow/run.sh exited {result.returncode}: {result.stderr.strip()[-2000:]}")
    values = figures(run / "reports")
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.4f}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"power_mw = {values['power_mw']:.4f}")


def main():
    try:
        measure()
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
