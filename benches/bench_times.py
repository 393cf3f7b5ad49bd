"""Wall time of every bench run that signoff left under its spec folder."""

import os
import sys
from pathlib import Path


def run_times(spec):
    """{(bench, point): seconds}, from the deck or header that signoff writes first to the last file the run wrote."""
    times = {}
    for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir()):
        first = [folder / name for name in ("run.sp", "header.spice", "cells.spice") if (folder / name).exists()]
        if not first:
            continue
        start = min(path.stat().st_mtime for path in first)
        end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
        times[(folder.parent.name, folder.name)] = max(end - start, 0.0)
    return times


def main(report):
    spec = Path(report).parent / "spec"
    if not Path(report).is_file() or not spec.is_dir():
        print(f"bench_times: no report or spec folder beside {report}", file=sys.stderr)
        return 1
    times = run_times(spec)
    if not times:
        print(f"bench_times: no bench run under {spec}", file=sys.stderr)
        return 1
    for bench in sorted({bench for bench, _ in times}):
        points = {point: seconds for (name, point), seconds in times.items() if name == bench}
        slowest = max(points, key=points.get)
        print(f"bench time {bench}: {len(points)} runs, {sum(points.values()):.0f} s in all, longest {points[slowest]:.0f} s at {slowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "ortolan_slot", "report.json")))
