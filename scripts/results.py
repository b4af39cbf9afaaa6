import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def figures(log):
    """The 'name = value' lines that the corner script printed, in order."""
    found = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def main():
    folders = [Path(name) for name in sys.argv[1:]]
    logs = sorted(log for folder in folders for log in folder.glob("spec/*/*/command.log"))
    if not logs:
        print("no bench runs found under " + ", ".join(map(str, folders)), file=sys.stderr)
        return 1
    print("| Bench | Corner | Figure | Value | Source |")
    print("|---|---|---|---|---|")
    for log in logs:
        bench, corner = log.parent.parent.name, log.parent.name
        values = figures(log)
        if not values:
            print(f"{log}: the run printed no figure", file=sys.stderr)
            return 1
        for name, value in values:
            print(f"| {bench} | {corner} | {name} | {value:.6g} | schematic |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
