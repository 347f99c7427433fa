"""Minutes of the sign-off run's bench runs"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RunTimesError(Exception):
    """A sign-off folder that holds no bench run to time."""


def run_minutes(folder):
    """Minutes from the first to the last file written anywhere in a run folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunTimesError(f"{folder} holds fewer than two files")
    return (max(times) - min(times)) / 60


def run_folders(out):
    """(group, bench, folder) of every run under a sign-off output folder.

    Runs of the specification sit at spec/BENCH/POINT, and those of a planted fault at
    faults/NAME/run/spec/BENCH/POINT."""
    found = []
    for spec in sorted(Path(out).rglob("spec")):
        if not spec.is_dir():
            continue
        parts = spec.relative_to(out).parts
        group = f"fault {parts[1]}" if len(parts) >= 3 and parts[0] == "faults" else "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                found.append((group, bench.name, point))
    if not found:
        raise RunTimesError(f"no bench run under {out}")
    return found


def table(out):
    """Rows of (group, bench, runs, shortest, longest, total minutes), the specification's runs first."""
    minutes = defaultdict(list)
    for group, bench, folder in run_folders(out):
        minutes[(group, bench)].append(run_minutes(folder))
    order = sorted(minutes, key=lambda key: (key[0] != "spec", key[0], -sum(minutes[key])))
    return [(group, bench, len(minutes[(group, bench)]), min(minutes[(group, bench)]),
             max(minutes[(group, bench)]), sum(minutes[(group, bench)])) for group, bench in order]


def report(rows):
    lines = ["| runs of | bench | runs | minutes each | minutes in all |", "|---|---|---|---|---|"]
    for group, bench, count, shortest, longest, total in rows:
        each = f"{shortest:.1f}" if count == 1 else f"{shortest:.1f} to {longest:.1f}"
        lines.append(f"| {group} | {bench} | {count} | {each} | {total:.1f} |")
    for group in dict.fromkeys(row[0] for row in rows):
        total = sum(row[5] for row in rows if row[0] == group)
        count = sum(row[2] for row in rows if row[0] == group)
        lines.append(f"| {group} | all | {count} | | {total:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="minutes of each bench's runs in a sign-off output folder")
    parser.add_argument("out", nargs="+", type=Path, help="output folder of signoff run, such as build/signoff/meitune")
    args = parser.parse_args()
    for out in args.out:
        try:
            print(f"bench runs of {out}, minutes from the first to the last file of each run folder:")
            print(report(table(out)))
        except (RunTimesError, OSError) as error:
            print(f"run times: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
