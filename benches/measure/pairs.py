"""Largest voltage between any two terminals of each MOS in a netlisted cell."""
import argparse

from waves import MeasureError, cli, read_table, report

TERMINALS = ("d", "g", "s", "b")


def mos_devices(netlist_path, cell):
    try:
        with open(netlist_path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist_path}: {error}") from error

    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    devices, inside = {}, False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and len(fields) > 5 and ("nfet" in fields[5] or "pfet" in fields[5]):
            devices[fields[0]] = [net.lower() for net in fields[1:5]]
    if not devices:
        raise MeasureError(f"no MOS devices found in subcircuit {cell} of {netlist_path}")
    return devices


def largest_pairs(devices, table):
    columns = {name.lower(): values for name, values in table.items()}
    results = {}
    for name, nets in devices.items():
        missing = [net for net in nets if net not in columns]
        if missing:
            raise MeasureError(f"{name}: no waveform for {', '.join(missing)}")
        best = (0.0, "", 0)
        for first in range(4):
            for second in range(first + 1, 4):
                a, b = columns[nets[first]], columns[nets[second]]
                for index, (va, vb) in enumerate(zip(a, b)):
                    if abs(va - vb) > best[0]:
                        best = (abs(va - vb), TERMINALS[first] + TERMINALS[second], index)
        results[name] = best
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="+", help="wrdata tables with one column for each net of the cell, by its local name")
    parser.add_argument("--netlist", default="spice/sol_stage.spice")
    parser.add_argument("--cell", default="sol_stage")
    parser.add_argument("--stack", required=True, help="comma-separated names of the stacked devices")
    parser.add_argument("--name", default="vmax_v")
    parser.add_argument("--network-name", default="vmax_network_v")
    args = parser.parse_args(argv)

    devices = mos_devices(args.netlist, args.cell)
    stack = args.stack.split(",")
    unknown = [name for name in stack if name not in devices]
    if unknown:
        raise MeasureError(f"stacked devices not in {args.cell}: {', '.join(unknown)}")
    results = {}
    for path in args.tables:
        table = read_table(path)
        scale = table.get("time") or table.get("v-sweep") or next(iter(table.values()))
        for name, (value, pair, index) in largest_pairs(devices, table).items():
            if name not in results or value > results[name][0]:
                results[name] = (value, pair, f"{path}:{scale[index]:.6g}")

    for group, names, figure in (("stack", stack, args.name),
                                 ("network", [n for n in devices if n not in stack], args.network_name)):
        if not names:
            raise MeasureError(f"no devices in the {group}")
        worst = max(names, key=lambda n: results[n][0])
        value, pair, where = results[worst]
        print(f"# largest {group} pair: {worst} {pair} {value:.4f} V at {where}")
        report(figure, value)


if __name__ == "__main__":
    cli(main)
