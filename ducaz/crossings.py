"""Ducaz range crossings table"""

import argparse
import csv
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Take a measure's trailing at=, from=, to=, targ= and trig= words, and nothing else after the value.
FIGURE = re.compile(rf"^\s*([A-Za-z]\w*)\s*=\s*({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)\s*$")


def read_figures(log):
    """Every figure that a run printed as NAME = NUMBER, the last one of each name."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return figures


def collect(folder, corners, benches):
    values = {}
    for corner in corners:
        for bench in benches:
            log = folder / corner / "spec" / bench / corner / "run.log"
            if log.is_file():
                values[bench, corner] = read_figures(log)
        found = sum(len(values.get((bench, corner), {})) for bench in benches)
        print(f"crossings: {corner}, {found} figures from {sum((bench, corner) in values for bench in benches)} benches", file=sys.stderr)
    return values


def number(value):
    return "missing" if value is None else f"{value:.4g}"


def write_table(values, corners, benches, stream):
    stream.write("# Block benches at the range crossings\n\n")
    stream.write("Schematic netlists, no mismatch. A missing figure was not printed, or the run failed.\n")
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in values.get((bench, corner), {})))
        stream.write(f"\n## {bench}\n\n")
        if not names:
            stream.write("No run printed a figure.\n")
            continue
        stream.write("| figure | " + " | ".join(corners) + " |\n")
        stream.write("|---|" + "---|" * len(corners) + "\n")
        for name in names:
            row = [number(values.get((bench, corner), {}).get(name)) for corner in corners]
            stream.write(f"| {name} | " + " | ".join(row) + " |\n")


def write_csv(values, corners, benches, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench in benches:
            for corner in corners:
                for name, value in values.get((bench, corner), {}).items():
                    writer.writerow([bench, corner, name, f"{value:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ducaz.crossings")
    parser.add_argument("folder", type=Path, help="one folder of signoff sim output for each corner")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--benches", required=True, help="bench names, with commas between them")
    parser.add_argument("--csv", type=Path, help="also write bench, corner, figure, value rows here")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    benches = args.benches.split(",")

    values = collect(args.folder, corners, benches)
    write_table(values, corners, benches, sys.stdout)
    if args.csv:
        write_csv(values, corners, benches, args.csv)

    # Fail when a run left no log, so a lost corner cannot pass unseen.
    absent = [f"{bench} at {corner}" for bench in benches for corner in corners if (bench, corner) not in values]
    if absent:
        print(f"crossings: no run log for {', '.join(absent)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
