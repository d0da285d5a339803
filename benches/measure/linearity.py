"""INL and DNL against the line through the first and last code."""
import argparse

from waves import MeasureError, cli, column, read_table, report


def endpoint_errors(codes, currents):
    if len(codes) != len(currents) or len(codes) < 2:
        raise MeasureError("need at least two codes with one current each")
    if sorted(codes) != list(codes) or len(set(codes)) != len(codes):
        raise MeasureError("codes must rise strictly")
    first, last = codes[0], codes[-1]
    lsb = (currents[-1] - currents[0]) / (last - first)
    if lsb <= 0:
        raise MeasureError(f"full-scale span is not positive ({lsb:g} per code)")
    return lsb, [(current - currents[0]) / lsb - (code - first) for code, current in zip(codes, currents)]


def dnl(currents, lsb):
    return [(high - low) / lsb - 1 for low, high in zip(currents, currents[1:])]


def worst(values):
    """Index and value of the largest magnitude; the first one wins a tie."""
    if not values:
        raise MeasureError("nothing to pick from")
    index = max(range(len(values)), key=lambda k: (abs(values[k]), -k))
    return index, values[index]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata table with columns code and current")
    parser.add_argument("--name", default="err_lsb")
    parser.add_argument("--current", default="i_out")
    parser.add_argument("--full", action="store_true", help="every code present: also report DNL")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    codes = [round(value) for value in column(table, "code")]
    currents = column(table, args.current)
    lsb, errors = endpoint_errors(codes, currents)
    index, value = worst(errors)
    report(args.name, abs(value))
    report(args.name.replace("lsb", "code") if "lsb" in args.name else "worst_code", codes[index])
    report("lsb_ua", lsb * 1e6)
    if args.full:
        if codes != list(range(codes[0], codes[-1] + 1)):
            raise MeasureError("DNL needs every code")
        steps = dnl(currents, lsb)
        step_index, step_value = worst(steps)
        report("dnl_lsb", abs(step_value))
        report("dnl_code", codes[step_index + 1])


if __name__ == "__main__":
    cli(main)
