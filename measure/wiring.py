"""Extracted wiring of one cell, net by net: the sum of the capacitors that
extraction adds to each net (to ground and to every other net), in fF.

Usage: python3 -m measure.wiring CELL, with $SIGNOFF_NETLIST the extracted netlist.
The nets that switch in every read of the comparator are held to one aim and
the other signal nets to another; both worst figures are printed with each
net's own.
"""

import os
import sys

from measure import waves

SUPPLIES = {"VDD", "VSS"}
# the comparator's nets that switch in every sense-mode read
SWITCHING = ("d1", "d2", "common", "x1", "x2", "set", "rst", "STROBE", "PCHB", "pch", "qb", "Q")


def cell_lines(text, cell):
    """The lines of one .subckt, or an error if it is absent or open."""
    inside, lines = False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif inside and fields[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(fields)
    raise waves.MeasureError(f"no complete subcircuit {cell} in the netlist")


def wiring(text, cell):
    """fF of wiring on each net of the cell."""
    total = {}
    for fields in cell_lines(text, cell):
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise waves.MeasureError(f"capacitor line not read: {' '.join(fields)}")
        try:
            farads = float(fields[3])
        except ValueError:
            raise waves.MeasureError(f"capacitor value not read: {' '.join(fields)}") from None
        if farads < 0:
            raise waves.MeasureError(f"negative capacitor: {' '.join(fields)}")
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + farads * 1e15
    if not total:
        raise waves.MeasureError(f"no wiring capacitors in {cell}")
    return total


def figures(total, switching=SWITCHING):
    missing = [net for net in switching if net not in total]
    if missing:
        raise waves.MeasureError(f"no wiring on {', '.join(missing)}")
    others = [net for net in total if net not in switching and net not in SUPPLIES]
    if not others:
        raise waves.MeasureError("no wiring on any net outside the switching ones")
    result = {f"{net}_ff": total[net] for net in sorted(total) if net not in SUPPLIES}
    result["switching_max_ff"] = max(total[net] for net in switching)
    result["other_max_ff"] = max(total[net] for net in others)
    return result


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.wiring CELL", file=sys.stderr)
        sys.exit(2)
    path = os.environ.get("SIGNOFF_NETLIST", "")

    def measure():
        if not os.path.isfile(path):
            raise waves.MeasureError(f"no netlist {path!r} in SIGNOFF_NETLIST")
        with open(path) as handle:
            return figures(wiring(handle.read(), sys.argv[1]))

    waves.main(measure)


if __name__ == "__main__":
    main()
