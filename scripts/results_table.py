"""Rows of a signoff run's report as a Markdown table for the README."""
import argparse
import json
import pathlib
import sys

# Every transistor bench lists sol_stage, sol_cmp and sol_clamp, whose configuration entries give
# their layouts.
VIEW = "schematic, stage, comparator and clamp extracted"
VIEWS = {
    "model_agree": "model against schematic, stage, comparator and clamp extracted",
    "cal_residue": "model, blocks simulated on the schematic with the comparator extracted",
    "supply_coupling_model": "model, AC run of the schematic, stage, comparator and clamp extracted",
    "cal_time": "RTL with the model",
    "logic_bench": "RTL with the model",
    "logic_reset": "RTL",
    "flow_route": "routed logic (OpenROAD)",
    "flow_setup": "routed logic (OpenROAD)",
    "flow_hold": "routed logic (OpenROAD)",
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report", nargs="?", default="build/signoff/soltrack/report.json")
    args = parser.parse_args(argv)

    path = pathlib.Path(args.report)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError) as error:
        print(f"error: cannot read the spec rows of {path}: {error}", file=sys.stderr)
        return 1

    print("| row | worst figure, where | view | status |")
    print("|---|---|---|---|")
    for item in items:
        text = item.get("text", "").split(";")[0].replace("|", "/")
        measured = "(at most" in text or "(at least" in text
        view = VIEWS.get(item["name"], VIEW) if measured else ""
        status = "met" if item.get("status") == "pass" else ("not met" if measured else "not measured")
        print(f"| {item['name']} | {text if measured else ''} | {view} | {status} |")
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith("stretch row"):
            name, _, rest = note[len("stretch row "):].partition(", ")
            print(f"| {name} (stretch) | {rest.split(';')[0]} | | |")
    print(f"\nVerdict of that run: {report.get('verdict', 'unknown')}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
