"""Print the extracted wiring capacitance of the tank lines and of each center tap."""

import re
import sys
from pathlib import Path

NETS = ["p", "n", "xpair0_ct", "xpair1_ct", "xpair2_ct", "xpair3_ct", "xcross_tail"]
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def wiring(text):
    """Total capacitance on each net of NETS, in F, from the C lines of a netlist."""
    totals = dict.fromkeys(NETS, 0.0)
    seen = dict.fromkeys(NETS, False)
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"unreadable capacitor line: {line}")
        for net in match.group(1, 2):
            if net in totals:
                totals[net] += float(match[3])
                seen[net] = True
    missing = [net for net in NETS if not seen[net]]
    if missing:
        raise ValueError(f"no wiring capacitance on {', '.join(missing)}")
    return totals


def main(arguments):
    if len(arguments) != 1:
        print("usage: wiring.py EXTRACTED.spice", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        totals = wiring(path.read_text())
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, farads in totals.items():
        print(f"wiring capacitance of {net}: {farads * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
