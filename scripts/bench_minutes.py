"""Minutes of each bench run in a signoff run folder, as a Markdown table for the README.

Reads the start of each run from its command file and the end from the newest file it wrote."""
import argparse
import collections
import pathlib
import sys


def run_minutes(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    newest = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (newest - min(starts)) / 60


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/soltrack/spec", help="the run's spec folder")
    args = parser.parse_args(argv)

    root = pathlib.Path(args.spec)
    if not root.is_dir():
        print(f"error: no run folder {root}", file=sys.stderr)
        return 1
    table = collections.defaultdict(dict)
    corners = set()
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            minutes = run_minutes(run)
            if minutes is None:
                continue
            corner = run.name.split("_")[0]
            corners.add(corner)
            table[bench.name][corner] = table[bench.name].get(corner, 0.0) + minutes
    if not table:
        print(f"error: no bench runs under {root}", file=sys.stderr)
        return 1

    order = [corner for corner in ("tt", "ss", "ff") if corner in corners] + sorted(corners - {"tt", "ss", "ff"})
    print("| bench | " + " | ".join(order) + " |")
    print("|---|" + "---|" * len(order))
    total = 0.0
    for bench, row in sorted(table.items()):
        total += sum(row.values())
        print(f"| {bench} | " + " | ".join(f"{row[c]:.1f}" if c in row else "" for c in order) + " |")
    print(f"\nTotal: {total:.0f} core-minutes.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
