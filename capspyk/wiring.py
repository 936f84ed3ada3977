import argparse
import math
import os
import re
import sys
from pathlib import Path

BUDGETS_FF = {"mem": 1.2, "outb": 1.0, "out": 1.5, "level": 1.5}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WiringError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def wiring(path, nets=tuple(BUDGETS_FF)):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: unreadable ({error})") from None

    totals, capacitors, circuits = {}, 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            circuits += 1
            if circuits > 1:
                raise WiringError(f"{path}:{number}: a second subcircuit, but the netlist must be flat")
            continue
        if fields[0][0] not in "Cc":
            continue

        # a capacitor line is a name, two nets and a value, with nothing after it
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: capacitor line not understood, '{line.strip()}'")
        value = parse_value(fields[3])
        if value is None or value < 0:
            raise WiringError(f"{path}:{number}: capacitor value '{fields[3]}' is not a capacitance")
        capacitors += 1
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value

    if not capacitors:
        raise WiringError(f"{path}: no capacitor lines")
    missing = [net for net in nets if net.lower() not in totals]
    if missing:
        raise WiringError(f"{path}: no capacitor touches net {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def figures(path):
    result = {}
    for net, farads in wiring(path).items():
        result[f"wire_{net}_ff"] = farads * 1e15
        result[f"wire_{net}_budget_ff"] = BUDGETS_FF[net]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m capspyk.wiring",
                                     description="wiring capacitance of the core nets in a flat extracted netlist")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(arguments)

    try:
        if not options.netlist:
            raise WiringError("no netlist given and SIGNOFF_NETLIST is not set")
        result = figures(options.netlist)
    except WiringError as error:
        print(f"capspyk.wiring: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
