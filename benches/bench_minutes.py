# ==============================================================================
# bench_minutes.py  Minutes of each bench in a sign-off run
# ==============================================================================
"""Sums the minutes of each bench's runs in a signoff output folder.

signoff reports no CPU time per run. Each run is one single-threaded ngspice
process (or one command that runs them one after another), so its wall time,
from its command file to its newest file, stands for its CPU time as long as
no more runs share the machine than it has cores."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    """Minutes of one run folder, from each command file to the log that it
    wrote, or None where it holds no command file. A fault's folder keeps
    the log of its whole copy run beside the folders of that run's own
    runs, so that log is left out and the runs are counted once."""
    commands = sorted(folder.glob("*.cmd"))
    if (folder / "run").is_dir():
        commands = [path for path in commands if path.name != "run.log.cmd"]
    if not commands:
        return None
    minutes = 0.0
    for command in commands:
        log = command.with_suffix("")
        ends = [log.stat().st_mtime] if log.is_file() else []
        if not ends:
            ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        minutes += (max(ends) - command.stat().st_mtime) / 60
    return minutes


def bench_minutes(output):
    """Runs and minutes of each bench under OUTPUT/spec, and of each fault."""
    totals = defaultdict(lambda: [0, 0.0])
    for group, root in (("", output / "spec"), ("fault ", output / "faults")):
        if not root.is_dir():
            continue
        for top in sorted(path for path in root.iterdir() if path.is_dir()):
            for folder in [top] + sorted(path for path in top.rglob("*") if path.is_dir()):
                minutes = run_minutes(folder)
                if minutes is not None:
                    totals[group + top.name][0] += 1
                    totals[group + top.name][1] += minutes
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes of each bench in a signoff output folder.")
    parser.add_argument("output", type=Path, help="for example build/signoff/yarstep")
    arguments = parser.parse_args(argv)

    totals = bench_minutes(arguments.output)
    if not totals:
        sys.exit(f"bench_minutes: {arguments.output}: no run folders")
    print("| Bench | Runs | Minutes |")
    print("|---|---|---|")
    for name, (runs, minutes) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {minutes:.1f} |")
    print(f"| all | {sum(runs for runs, _ in totals.values())} | {sum(m for _, m in totals.values()):.1f} |")


if __name__ == "__main__":
    main()
