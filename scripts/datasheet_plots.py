"""The datasheet's plots, from the run folders of one signoff run of signoff/soltrack.toml."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STACK = {"M1": ("n1", "g1", "sum"), "M2": ("n2", "g2", "n1"), "M3": ("out", "g3", "n2")}


def table(path):
    """A wrdata table or a whitespace table with a header line, as named columns."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        sys.exit(f"cannot read {path}: {error}")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        sys.exit(f"{path}: garbled table")
    values = np.array(rows, dtype=float)
    return {name: values[:, index] for index, name in enumerate(names)}


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "scripts/datasheet_plots.py", "Source": run})
    plt.close(figure)


def inl(spec, out, run):
    data = table(spec / "inl" / "tt_sample_1" / "inl_codes.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(data["code"], data["model_untrimmed_lsb"], color="0.6", label="model, trims at code 8")
    axes.plot(data["code"], data["measured_lsb"], label="transistors, model trims")
    axes.plot(data["code"], data["model_lsb"], "--", label="model, model trims")
    axes.axhline(0.5, color="red", linewidth=0.8)
    axes.axhline(-0.5, color="red", linewidth=0.8)
    axes.set(xlabel="code", ylabel="INL (LSB)", title="INL, typical corner, mismatch sample 1", xlim=(0, 255))
    axes.legend(fontsize=8)
    save(figure, out / "inl.png", run)


def compliance(spec, out, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        data = table(spec / "compliance" / corner / "compliance.txt")
        mask = data["time"] > 0
        reference = np.interp(2.5, data["v_out"][mask], data["i_out"][mask])
        axes.plot(data["v_out"][mask], (data["i_out"][mask] / reference - 1) * 100, label=corner)
    axes.set(xlabel="OUT (V)", ylabel="full scale against 2.5 V (%)", title="Compliance at code 255")
    axes.legend(fontsize=8)
    save(figure, out / "compliance.png", run)


def settle(spec, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for corner in CORNERS:
        data = table(spec / "settle" / corner / "settle.txt")
        for axes_index, edge in enumerate((1.05e-6, 1.55e-6)):
            mask = (data["time"] > edge - 20e-9) & (data["time"] < edge + 150e-9)
            axes[axes_index].plot((data["time"][mask] - edge) * 1e9, data["i_out"][mask] * 1e3, label=corner)
    axes[0].set(xlabel="time from clock edge (ns)", ylabel="laser current (mA)", title="code 0 to 255")
    axes[1].set(xlabel="time from clock edge (ns)", title="code 255 to 0")
    axes[1].legend(fontsize=8)
    save(figure, out / "settle.png", run)


def stack(spec, out, run):
    data = table(spec / "stress_sweep" / "ff_vhh_5.25" / "stage_255.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for name, (drain, gate, source) in STACK.items():
        pairs = np.max(np.abs([data[drain] - data[source], data[gate] - data[source], data[gate] - data[drain]]),
                       axis=0)
        axes.plot(data["out"], pairs, label=name)
    axes.axhline(1.98, color="red", linewidth=0.8)
    axes.set(xlabel="OUT (V)", ylabel="largest terminal pair (V)",
             title="Stacked devices at code 255, fast corner, VHH 5.25 V")
    axes.legend(fontsize=8)
    save(figure, out / "stack.png", run)


def seeds(spec, out, run):
    data = table(spec / "yield" / "tt_sample_1" / "seeds.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    bins = np.linspace(0, 0.8, 33)
    axes.hist(data["inl_before_lsb"], bins, alpha=0.6, label="INL, trims at code 8")
    axes.hist(data["inl_lsb"], bins, alpha=0.6, label="INL after calibration")
    axes.hist(data["dnl_lsb"], bins, histtype="step", color="black", label="DNL after calibration")
    axes.axvline(0.5, color="red", linewidth=0.8)
    axes.set(xlabel="largest magnitude (LSB)", ylabel="model seeds", title="500 model seeds, typical corner")
    axes.legend(fontsize=8)
    save(figure, out / "seeds.png", run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run of signoff/soltrack.toml")
    parser.add_argument("run", help="the run's name for the plots' metadata, for example the commit")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    for plot in (inl, compliance, settle, stack, seeds):
        plot(spec, out, args.run)


if __name__ == "__main__":
    main()
