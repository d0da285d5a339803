"""Magic's netlist of a drawn cell as the benches simulate it.

Magic writes one device for each gate stripe, so the clamp's three 3000 um devices come out as 600
instances that every whole-DAC bench would evaluate. Fingers on the same nets with the same sizes
are one device with m = count, which ngspice simulates exactly alike. A finger whose drain and
source are written the other way round is turned first, its drain and source areas with it, since
the kit's MOS models are symmetric.

The kit's junction diode cards carry a series resistance near 1e-12 ohm (rs_int), which gives each
diode an internal node of about 1e12 S, and ngspice then loses milliamperes at the pad. Each such
diode gets rs_int=0, the same junction without the node. Every other line is copied unchanged."""
import argparse
import re
import sys

INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)
PAIRS = (("ad", "as"), ("pd", "ps"))
DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"a device already carries a multiplier: {line}")
    drain, gate, source, body = fields[1:5]
    return [drain, gate, source, body], fields[5], parameters


def turned(nets, parameters):
    """The same finger with drain and source exchanged."""
    drain, gate, source, body = nets
    parameters = dict(parameters)
    for first, second in PAIRS:
        if first in parameters or second in parameters:
            parameters[first], parameters[second] = parameters.get(second), parameters.get(first)
            parameters = {key: value for key, value in parameters.items() if value is not None}
    return [source, gate, drain, body], parameters


def with_diode_node_removed(line):
    fields = line.split()
    if len(fields) < 4 or not INSTANCE.match(line.strip()) or fields[3] not in DIODES:
        return line
    if any(field.lower().startswith("rs_int=") for field in fields):
        raise ValueError(f"a diode already carries rs_int: {line}")
    return f"{line.rstrip()} rs_int=0"


def key_of(nets, model, parameters):
    return (tuple(nets), model, tuple(sorted(parameters.items())))


def merge(lines):
    out, groups, inside = [], {}, False
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
        if lowered.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line}")
        if inside and lowered.startswith(".ends"):
            for index, (key, count) in enumerate(groups.items()):
                nets, model, parameters = key
                sizes = " ".join(f"{name}={value}" for name, value in parameters)
                out.append(f"XF{index} {' '.join(nets)} {model} {sizes} m={count}")
            groups.clear()
            inside = False
            out.append(line)
            continue
        device = parse_mos(stripped) if inside and INSTANCE.match(stripped) else None
        if device is None:
            out.append(with_diode_node_removed(line))
            continue
        nets, model, parameters = device
        key = key_of(nets, model, parameters)
        turned_nets, turned_parameters = turned(nets, parameters)
        other = key_of(turned_nets, model, turned_parameters)
        if other in groups and key not in groups:
            key = other
        groups[key] = groups.get(key, 0) + 1
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Magic's extracted netlist (signoff extract)")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith("XF") for line in merged):
        print(f"error: no transistor found in {args.netlist}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} as simulated: fingers folded and diodes without rs_int, by scripts/sim_netlist.py\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
