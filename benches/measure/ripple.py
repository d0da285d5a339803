"""Largest deviation of the output between a run with supply ripple and one without."""
import argparse
import os

from waves import MeasureError, cli, column, interpolate, read_table, report


def deviation(quiet, rippled, start, stop, points=2000):
    quiet_times, quiet_values = quiet
    rippled_times, rippled_values = rippled
    if stop <= start:
        raise MeasureError("empty comparison window")
    largest = 0.0
    for k in range(points + 1):
        at = start + (stop - start) * k / points
        difference = interpolate(rippled_times, rippled_values, at) - interpolate(quiet_times, quiet_values, at)
        largest = max(largest, abs(difference))
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("quiet", help="wrdata table of the run without ripple")
    parser.add_argument("rippled", help="wrdata table of the run with ripple")
    parser.add_argument("--current", default="i_out")
    parser.add_argument("--start", type=float, required=True, help="start of the comparison window in s")
    parser.add_argument("--periods", type=float, default=3, help="length of the window in ripple periods")
    parser.add_argument("--frequency", type=float, help="ripple frequency in Hz (default: $SIGNOFF_F_RIPPLE)")
    parser.add_argument("--full-scale", type=float, default=8e-3)
    args = parser.parse_args(argv)

    frequency = args.frequency
    if frequency is None:
        text = os.environ.get("SIGNOFF_F_RIPPLE")
        if text is None:
            raise MeasureError("no ripple frequency given and SIGNOFF_F_RIPPLE is not set")
        frequency = float(text)
    if frequency <= 0:
        raise MeasureError(f"ripple frequency {frequency} is not positive")
    stop = args.start + args.periods / frequency

    quiet = read_table(args.quiet)
    rippled = read_table(args.rippled)
    largest = deviation((column(quiet, "time"), column(quiet, args.current)),
                        (column(rippled, "time"), column(rippled, args.current)),
                        args.start, stop)
    report("dev_ua", largest * 1e6)
    report("dev_pct_fs", 100 * largest / args.full_scale)


if __name__ == "__main__":
    cli(main)
