import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "trim_ctrl" / "base"
CORNERS = ("slow", "fast")


class BenchError(RuntimeError):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise BenchError(f"{path}: report not found") from None
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def metric(values, key, path):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise BenchError(f"{path}: no number under {key}")
    return value


def drc_violations(logs, reports):
    path = logs / "5_2_route.json"
    count = metric(read_json(path), "detailedroute__route__drc_errors", path)
    report = reports / "5_route_drc.rpt"
    try:
        listed = len(re.findall(r"^\s*violation type", report.read_text(), re.M | re.I))
    except FileNotFoundError:
        raise BenchError(f"{report}: report not found") from None
    if listed != count:
        raise BenchError(f"{report} lists {listed} violations, {path} counts {count}")
    return int(count)


def corner_slacks(reports):
    path = reports / "6_corners.rpt"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: report not found") from None
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS \
                or fields[1] not in ("setup_slack_ns", "hold_slack_ns"):
            raise BenchError(f"{path}:{number}: cannot parse '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: slack is not finite")
        key = (fields[0], fields[1])
        if key in slacks:
            raise BenchError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[key] = value
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if (corner, name) not in slacks:
                raise BenchError(f"{path}: no {name} at the {corner} corner")
    return slacks


def main():
    began = time.monotonic()
    result = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"{SCRIPT.name} failed (exit {result.returncode})")
    seconds = time.monotonic() - began

    logs = WORK / "logs" / DESIGN
    reports = WORK / "reports" / DESIGN
    figures = [("drc_violations", drc_violations(logs, reports))]
    slacks = corner_slacks(reports)
    for corner in CORNERS:
        figures.append((f"setup_slack_{corner}_ns", slacks[(corner, "setup_slack_ns")]))
        figures.append((f"hold_slack_{corner}_ns", slacks[(corner, "hold_slack_ns")]))

    path = logs / "6_report.json"
    final = read_json(path)
    figures.append(("cells", int(metric(final, "finish__design__instance__count__stdcell",
                                        path))))
    figures.append(("core_area_um2", metric(final, "finish__design__core__area", path)))
    figures.append(("flow_wall_s", seconds))

    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
