import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"CPU time of the (?:simulation|simulations|flow): ([0-9.]+) s")


def runs(folder):
    """(group, run folder, CPU seconds) of every run under a sign-off folder that reports its CPU time.
    A run under faults/NAME counts for that fault, any other for its bench (the folder after spec). A command
    bench reports its children's time as well, so within one run folder the largest report is taken."""
    found = {}
    for log in sorted(Path(folder).rglob("*.log")):
        seconds = LINE.findall(log.read_text(errors="replace"))
        if not seconds:
            continue
        parts = log.relative_to(folder).parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 4:
            raise ValueError(f"{log}: not in a run folder under spec")
        run = parts[:parts.index("spec") + 3]
        group = "fault " + parts[parts.index("faults") + 1] if "faults" in parts else run[-2]
        found[run] = (group, max(found.get(run, (group, 0.0))[1], sum(map(float, seconds))))
    for run, (group, seconds) in found.items():
        yield group, Path(folder, *run), seconds


def table(folders):
    groups = defaultdict(list)
    for folder in folders:
        if not Path(folder).is_dir():
            raise FileNotFoundError(f"{folder} is not a folder")
        for group, run, seconds in runs(folder):
            groups[group].append((seconds, run))
    if not groups:
        raise ValueError("no run reports its CPU time")
    lines = ["| Bench | Runs | Longest run (CPU min) | Sum (CPU min) |", "|---|---|---|---|"]
    total = 0.0
    for group, found in sorted(groups.items(), key=lambda item: -sum(seconds for seconds, _ in item[1])):
        longest = max(found)
        spent = sum(seconds for seconds, _ in found)
        total += spent
        lines.append(f"| {group} | {len(found)} | {longest[0] / 60:.1f} ({longest[1].name}) | {spent / 60:.1f} |")
    lines.append(f"| Sum | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="sign-off run folders, e.g. build/signoff/element")
    args = parser.parse_args()
    try:
        print(table(args.folders))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main()
