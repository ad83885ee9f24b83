import sys
from pathlib import Path

LOGS = (("run.log", "run.log.cmd"), ("command.log", "command.log.cmd"))


def runs(bench):
    """Start and end of every simulation under a bench's folder, from its command file and
    its log: signoff writes the first as it starts a run and the second until it ends."""
    times = []
    for log, command in LOGS:
        for started in bench.rglob(command):
            ended = started.with_name(log)
            if ended.is_file():
                times.append((started.stat().st_mtime, ended.stat().st_mtime))
    return times


def table(folder):
    """One row a bench of the configuration's spec stage and of each fault's rerun."""
    rows = []
    stages = [("spec", folder / "spec")]
    stages += [(f"fault {fault.name}", fault / "run" / "spec")
               for fault in sorted((folder / "faults").glob("*/"))]
    for stage, spec in stages:
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            times = runs(bench)
            if not times:
                continue
            spans = [end - start for start, end in times]
            wall = max(end for _, end in times) - min(start for start, _ in times)
            rows.append((stage, bench.name, len(times), wall, sum(spans), max(spans)))
    return rows


def main():
    if len(sys.argv) != 2:
        print("usage: bench_times FOLDER", file=sys.stderr)
        return 1
    folder = Path(sys.argv[1])
    if not folder.is_dir():
        print(f"bench_times: no folder {folder}", file=sys.stderr)
        return 1
    rows = table(folder)
    if not rows:
        print(f"== bench times, {folder.name}: no bench runs")
        return 0
    print(f"== bench times, {folder.name}")
    print(f"{'stage':34} {'bench':12} {'runs':>5} {'wall s':>8} {'run s':>8} {'longest s':>10}")
    for stage, bench, count, wall, total, longest in rows:
        print(f"{stage:34} {bench:12} {count:5d} {wall:8.0f} {total:8.0f} {longest:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
