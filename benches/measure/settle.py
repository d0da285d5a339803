"""Settling time of output steps: from the applying edge to the last exit from the band."""
import argparse

from waves import MeasureError, cli, column, read_table, report


def settle_time(times, values, edge, end, band, final_window):
    window = [(t, v) for t, v in zip(times, values) if edge <= t <= end]
    if len(window) < 3:
        raise MeasureError(f"no samples between {edge} and {end}")
    tail = [v for t, v in window if t >= end - final_window]
    if not tail:
        raise MeasureError("no samples in the final window")
    final = sum(tail) / len(tail)
    last_out = None
    for t, v in window:
        if abs(v - final) > band:
            last_out = t
    if last_out is None:
        return 0.0, final
    if last_out >= end - final_window:
        raise MeasureError(f"still outside the band at {last_out:g} s, in the final window")
    return last_out - edge, final


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata table with columns time and the output current")
    parser.add_argument("--current", default="i_out")
    parser.add_argument("--edges", required=True, help="comma-separated edge times in s")
    parser.add_argument("--ends", required=True, help="comma-separated window ends in s")
    parser.add_argument("--band", type=float, required=True, help="half band in A")
    parser.add_argument("--final-window", type=float, default=20e-9)
    args = parser.parse_args(argv)

    table = read_table(args.table)
    times = column(table, "time")
    values = column(table, args.current)
    edges = [float(text) for text in args.edges.split(",")]
    ends = [float(text) for text in args.ends.split(",")]
    if len(edges) != len(ends):
        raise MeasureError("one end for each edge")
    worst = 0.0
    for number, (edge, end) in enumerate(zip(edges, ends)):
        delay, final = settle_time(times, values, edge, end, args.band, args.final_window)
        report(f"settle_{number}_ns", delay * 1e9)
        report(f"final_{number}_ma", final * 1e3)
        worst = max(worst, delay)
    report("settle_ns", worst * 1e9)


if __name__ == "__main__":
    cli(main)
