#!/usr/bin/env python3
"""CPU time of each kind of simulation run, read from signoff's run folders."""

import re
import sys
from pathlib import Path

CORNER = re.compile(r"^\* run at ([^,]+, [^,]+, [^,]+)")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class RunTimeError(Exception):
    pass


def read_run(folder):
    """Corner and analysis time in seconds of one run folder; the time is None if the log has none."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RunTimeError(f"{folder}: no run.sp")
    match = CORNER.match(deck.read_text().splitlines()[0] if deck.stat().st_size else "")
    if not match:
        raise RunTimeError(f"{deck}: first line names no corner")
    log = folder / "run.log"
    times = ANALYSIS.findall(log.read_text(errors="replace")) if log.is_file() else []
    if len(times) > 1:
        raise RunTimeError(f"{log}: {len(times)} analysis times")
    return match.group(1).strip(), float(times[0]) if times else None


def collect(root):
    """Runs grouped by bench and corner: a list of times in seconds, None where none was logged."""
    folders = sorted(path.parent for path in Path(root).glob("spec/*/*/run.sp"))
    if not folders:
        raise RunTimeError(f"{root}: no run folders under spec/")
    groups = {}
    for folder in folders:
        corner, seconds = read_run(folder)
        groups.setdefault((folder.parent.name, corner), []).append(seconds)
    return groups


def table(groups):
    """Markdown table of the groups, with the total over every timed run."""
    lines = ["| Bench | Corner | Runs | Without a time | CPU minutes in all | Mean | Largest |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for (bench, corner), values in sorted(groups.items()):
        timed = [v / 60 for v in values if v is not None]
        missing = len(values) - len(timed)
        total += sum(timed)
        if timed:
            lines.append(f"| {bench} | {corner} | {len(values)} | {missing} | {sum(timed):.1f} | "
                         f"{sum(timed) / len(timed):.1f} | {max(timed):.1f} |")
        else:
            lines.append(f"| {bench} | {corner} | {len(values)} | {missing} | none | none | none |")
    lines.append(f"\nSimulator analysis time over all timed runs: {total:.1f} CPU minutes")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    print(f"run_times: reading {argv[1]}", flush=True)
    try:
        groups = collect(argv[1])
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(table(groups))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
