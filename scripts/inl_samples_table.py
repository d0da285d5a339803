"""Markdown table of every inl sample in the run folders of make inl-samples."""
import argparse
import pathlib
import re
import sys

INL_MAX_LSB = 0.5
MODEL_ERR_MAX_LSB = 0.15
FIGURES = ["inl_lsb", "inl_code", "dnl_lsb", "model_err_lsb", "moved_codes", "reference_lsb", "ref_err_lsb",
           "units_iterations", "sweep_iterations"]


def sample_key(folder):
    corner, _, number = folder.name.rpartition("_sample_")
    return corner, int(number) if number.isdigit() else 0


def read_sample(folder):
    """Figures, trims, run minutes and a verdict from one sample's folder."""
    log = folder / "command.log"
    if not log.exists():
        return {"verdict": "no command.log"}
    text = log.read_text()
    row = {name: value for name, value in re.findall(r"^([a-z_]+) = (\S+)", text, re.MULTILINE)}
    trims = re.findall(r"^# trims (.*)$", text, re.MULTILINE)
    row["trims"] = trims[-1].strip() if trims else ""

    # The run starts when units.sp is written and ends with the last log.
    start = folder / "units.sp"
    ends = [path.stat().st_mtime for path in (folder / "sweep.log", log) if path.exists()]
    if start.exists() and ends:
        row["minutes"] = f"{(max(ends) - start.stat().st_mtime) / 60:.1f}"

    missing = [name for name in ("inl_lsb", "model_err_lsb") if name not in row]
    if missing:
        errors = [line for line in text.splitlines() if "error" in line.lower()]
        row["verdict"] = "failed: " + (errors[-1].strip() if errors else "no " + " or ".join(missing))
        return row
    misses = [name for name, limit in (("inl_lsb", INL_MAX_LSB), ("model_err_lsb", MODEL_ERR_MAX_LSB))
              if float(row[name]) > limit]
    row["verdict"] = "missed " + " and ".join(misses) if misses else "met"
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="--out folders of signoff sim inl")
    args = parser.parse_args()

    folders = []
    for run in args.runs:
        found = sorted((pathlib.Path(run) / "spec" / "inl").glob("*_sample_*"), key=sample_key)
        if not found:
            sys.exit(f"{run}: no inl sample folders")
        folders += found

    columns = ["sample", "corner"] + FIGURES + ["trims", "minutes", "verdict"]
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))
    for folder in folders:
        corner, number = sample_key(folder)
        row = read_sample(folder)
        cells = [str(number), corner] + [row.get(name, "") for name in FIGURES]
        cells += [row.get("trims", ""), row.get("minutes", ""), row["verdict"]]
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
