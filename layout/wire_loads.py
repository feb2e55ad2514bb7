# ------------------------------------------------------------------------------
# wire_loads.py    Wiring capacitance between the macro's cells
# ------------------------------------------------------------------------------
# The macro's extraction less its cells' own: for each net of the top level
# that joins two or more cells, the capacitance that the macro adds to it.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tusmi import LayoutError, top_netlist  # noqa: E402


class LoadError(Exception):
    pass


def capacitors(path):
    """Every capacitor of the first subcircuit in an extracted netlist, as
    (net, net, farads)."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such file")
    found, ports = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Cc" and ports is not None:
            if len(words) < 4:
                raise LoadError(f"{path}:{number}: capacitor with no value")
            try:
                value = float(words[3])
            except ValueError:
                raise LoadError(f"{path}:{number}: capacitor value {words[3]} is not a number")
            found.append((words[1], words[2], value))
    if ports is None:
        raise LoadError(f"{path}: no subcircuit")
    return ports, found


def totals(caps, rename):
    """Capacitance on each net after renaming, a capacitor between two nets
    that the renaming joins counting for neither."""
    total = {}
    for a, b, value in caps:
        a, b = rename(a), rename(b)
        if a == b:
            continue
        for net in (a, b):
            total[net] = total.get(net, 0.0) + value
    return total


def wire_loads(extracted, cells_dir):
    ports, instances, nets = top_netlist(cells_dir)
    _, macro_caps = capacitors(Path(extracted)/"tusmi.spice")
    macro = totals(macro_caps, lambda net: net)

    cells = {}
    for instance, cell in instances.items():
        cell_ports, caps = capacitors(Path(extracted)/f"{cell}.spice")
        top_of = {port: net for net, joined in nets.items()
                  for inst, port in joined if inst == instance}
        if set(top_of) != set(cell_ports):
            raise LoadError(f"{cell}: extracted ports {cell_ports} differ from the schematic's")
        cells[instance] = totals(caps, lambda net, top_of=top_of: top_of.get(net, f"{instance}/{net}"))

    loads = {}
    for net, joined in nets.items():
        if len({inst for inst, _ in joined}) < 2 or net in ("vdd", "vss"):
            continue
        if net not in macro:
            raise LoadError(f"net {net} has no capacitance in the macro's extraction")
        loads[net] = macro[net] - sum(part.get(net, 0.0) for part in cells.values())
    return loads


def main(args):
    if len(args) != 1:
        print("usage: wire_loads.py EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    try:
        loads = wire_loads(args[0], "cells")
    except (LoadError, LayoutError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(loads.items()):
        print(f"{net:<6} {value*1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
