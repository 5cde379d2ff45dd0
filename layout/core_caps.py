"""Wiring capacitance of the core's charge-critical nets, from the extracted netlist."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Every other net is a supply, a bias or a held node, so a net's whole coupling counts as to
# ground. The unit drains all swing together at an edge, so coupling between two of them is
# shown apart and left out of their budget.
BUDGET_FF = {"RAMP": 60, "ramp_source": 40, "dump_source": 40}
UNIT_BUDGET_FF = 16
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    number, suffix = VALUE.match(text).groups()
    return float(number) * SCALE[suffix.lower()[:1]]


def wiring(path, together=()):
    """Capacitance of every net, leaving out coupling between two nets of together."""
    total = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            if fields[1] in together and fields[2] in together:
                continue
            value = farads(fields[3])
            total[fields[1]] += value
            total[fields[2]] += value
    return total


def plate_edge(path):
    """Capacitance between the two plates that Magic extracts beside a lone MIM device."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and "VSUBS" not in fields[1:3]:
            return farads(fields[3])
    return 0.0


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/gavrel_core.spice"
    cells = Path(sys.argv[2] if len(sys.argv) > 2 else "build/layout/cells")
    total = wiring(path)
    edge = plate_edge(cells / "cap_ramp.spice")
    total["RAMP"] -= edge
    print(f"{'net':<14}{'fF':>8}{'budget':>8}")
    for net, budget in BUDGET_FF.items():
        print(f"{net:<14}{total[net] * 1e15:8.1f}{budget:8d}")
    print(f"RAMP leaves out {edge * 1e15:.1f} fF that Magic extracts between the plates of C_R alone")
    drains = [f"unit{k}" for k in range(1, 41)]
    if not all(total[net] for net in drains):
        sys.exit("unit drain nets unit1 to unit40 are not all named in the extracted netlist")
    apart = wiring(path, together=set(drains))
    units = [apart[net] * 1e15 for net in drains]
    print(f"{'unit drains':<14}{min(units):8.1f}{'min':>8}")
    print(f"{'':<14}{sum(units) / len(units):8.1f}{'mean':>8}")
    print(f"{'':<14}{max(units):8.1f}{'max':>8}   budget about {UNIT_BUDGET_FF}")
    coupled = [total[net] * 1e15 for net in drains]
    print(f"unit drains leave out {sum(coupled) / len(coupled) - sum(units) / len(units):.1f} fF on average "
          f"that couples one to another (with it {min(coupled):.1f} min, {max(coupled):.1f} max)")

if __name__ == "__main__":
    main()
