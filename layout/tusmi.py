# ------------------------------------------------------------------------------
# tusmi.py    Drawn TUSMI macro, its cells and their wiring
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import klayout.db as db

from draw import LABEL_DATATYPE, PIN_DATATYPE, cuts, hwire, pin, rect, start, vwire

METALS         = {69: "met2", 70: "met3", 71: "met4", 72: "met5"}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The core stands at the right with its signal ports facing a vertical channel.
# The bias branch and the clamp stand left of that channel, the filter under
# all three with a horizontal channel above it.
WIRE           = 0.8                             # met2 and met3 signal wires
TRACK          = 2.0                             # channel track pitch
CHANNEL_MARGIN = 1.5                             # channel edge to the nearest track
STACK_GAP      = 9.0                             # bias branch over the clamp
ROW_GAP        = 4.0                             # top row over the horizontal channel
RAIL           = 2.0                             # met4 supply stubs
STUB           = 4.0                             # supply stub past a cell's edge
PLATE_GAP      = 2.0                             # vdd strip to the vss plate
STRIP          = 4.0                             # met5 vdd strip

CELLS = ["tusmi_core", "tusmi_bias", "tusmi_filter", "tusmi_clamp"]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Top schematic
# ------------------------------------------------------------------------------
def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise LayoutError(f"{path}: no subcircuit {name}")


def top_netlist(cells_dir):
    """Ports of tusmi and, for each of its nets, the (instance, port) pairs
    that it joins, read from cells/tusmi.spice."""
    top = Path(cells_dir)/"tusmi.spice"
    ports = subckt_ports(top, "tusmi")
    nets, instances = {}, {}
    inside = False
    for line in top.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "tusmi"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            cell = words[-1]
            cell_ports = subckt_ports(Path(cells_dir)/f"{cell}.spice", cell)
            connected = words[1:-1]
            if len(connected) != len(cell_ports):
                raise LayoutError(f"{top}: {words[0]} has {len(connected)} nets, {cell} {len(cell_ports)} ports")
            instances[words[0].lower()] = cell
            for net, port in zip(connected, cell_ports):
                nets.setdefault(net, []).append((words[0].lower(), port))
        elif inside:
            raise LayoutError(f"{top}: the top level holds an element that is not a cell ({words[0]})")
    return ports, instances, nets


# ------------------------------------------------------------------------------
# Cells and their pins
# ------------------------------------------------------------------------------
def read_cell(layout, path, name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    before = {cell.name for cell in layout.each_cell()}
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None or name in before:
        raise LayoutError(f"{path}: no new top cell {name}")
    return cell


def pins(layout, cell):
    """Each labelled port of the cell: {port: [(metal, box in um)]}, from the
    label's text inside a pin box of the same metal."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE or info.layer not in METALS:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, PIN_DATATYPE)).each()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            inside = [box for box in boxes if box.contains(db.DPoint(point.x, point.y))]
            if inside:
                found.setdefault(shape.dtext.string, []).append((METALS[info.layer], inside[0]))
    return found


def side(box, frame):
    for name, touches in (("left", box.left == frame.left), ("right", box.right == frame.right),
                          ("bottom", box.bottom == frame.bottom), ("top", box.top == frame.top)):
        if touches:
            return name
    return None


class Placed:
    def __init__(self, layout, top, cell, dx, dy):
        self.cell = cell
        self.trans = db.DTrans(db.DVector(dx, dy))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.frame = self.trans * cell.dbbox()
        self.pins = {}
        for port, shapes in pins(layout, cell).items():
            for metal, box in shapes:
                where = side(box, cell.dbbox())
                if where:
                    self.pins.setdefault(port, []).append((metal, self.trans * box, where))

    def pin(self, port, where=None):
        shapes = [p for p in self.pins.get(port, []) if where is None or p[2] == where]
        if not shapes:
            raise LayoutError(f"{self.cell.name}: no pin {port} at its edge"
                              + (f" on the {where} side" if where else ""))
        return shapes[0]


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
def via2(x, y, half=WIRE / 2):
    rect("met2", x - half, y - half, x + half, y + half)
    rect("met3", x - half, y - half, x + half, y + half)
    cuts("via2", x - half + 0.085, y - half + 0.085, x + half - 0.085, y + half - 0.085, 0.2, 0.2)


def via3(x1, y1, x2, y2):
    rect("met3", x1, y1, x2, y2)
    rect("met4", x1, y1, x2, y2)
    cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.2)


def via4(x1, y1, x2, y2):
    rect("met4", x1, y1, x2, y2)
    cuts("via4", x1 + 0.31, y1 + 0.31, x2 - 0.31, y2 - 0.31, 0.8, 0.8)


def label(metal, name, box):
    pin(metal, name, box.left, box.bottom, box.right, box.top)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------
def macro(gds_dir, cells_dir, path):
    ports, instances, nets = top_netlist(cells_dir)
    by_cell = {cell: name for name, cell in instances.items()}
    missing = [cell for cell in CELLS if cell not in by_cell]
    if missing:
        raise LayoutError(f"the top schematic places no {', '.join(missing)}")

    layout, top = start("tusmi", wire=WIRE)
    cells = {name: read_cell(layout, Path(gds_dir)/f"{name}.gds", name) for name in CELLS}
    size = {name: cell.dbbox() for name, cell in cells.items()}

    # nets through the vertical channel, one track each
    core_name = by_cell["tusmi_core"]
    channel_nets = [net for net in nets if net not in ("vdd", "vss")
                    and any(inst == core_name for inst, _ in nets[net])
                    and len(nets[net]) > 1]
    channel_width = 2 * CHANNEL_MARGIN + (len(channel_nets) - 1) * TRACK

    # top row: bias branch over clamp, channel, core
    filter_box = size["tusmi_filter"]
    row_y = filter_box.height() + 2 * CHANNEL_MARGIN + TRACK + ROW_GAP
    column = max(size["tusmi_bias"].width(), size["tusmi_clamp"].width())
    core_x = max(column + channel_width, filter_box.width() - size["tusmi_core"].width())
    placed = {}
    placed["tusmi_filter"] = Placed(layout, top, cells["tusmi_filter"],
                                    -filter_box.left, -filter_box.bottom)
    placed["tusmi_clamp"] = Placed(layout, top, cells["tusmi_clamp"],
                                   column - size["tusmi_clamp"].right, row_y - size["tusmi_clamp"].bottom)
    bias_y = row_y + size["tusmi_clamp"].height() + STACK_GAP
    placed["tusmi_bias"] = Placed(layout, top, cells["tusmi_bias"],
                                  column - size["tusmi_bias"].right, bias_y - size["tusmi_bias"].bottom)
    placed["tusmi_core"] = Placed(layout, top, cells["tusmi_core"],
                                  core_x - size["tusmi_core"].left, row_y - size["tusmi_core"].bottom)
    by_instance = {name: placed[cell] for name, cell in instances.items()}
    top_y = max(p.frame.top for p in placed.values())
    right_x = placed["tusmi_core"].frame.right

    # channel tracks, nearest the core first; the core's right edge is the macro's
    track_x = {net: core_x - CHANNEL_MARGIN - i * TRACK for i, net in enumerate(channel_nets)}
    filter_track_y = {}
    for net in channel_nets:
        if any(by_instance[inst] is placed["tusmi_filter"] for inst, _ in nets[net]):
            filter_track_y[net] = placed["tusmi_filter"].frame.top + CHANNEL_MARGIN + TRACK * len(filter_track_y)

    for net in channel_nets:
        x = track_x[net]
        ends = []
        for inst, port in nets[net]:
            cell = by_instance[inst]
            metal, box, where = cell.pin(port)
            centre = box.center()
            if where in ("left", "right"):
                # met3 stub straight across to the track
                if metal == "met2":
                    via2(box.right - WIRE / 2 if where == "right" else box.left + WIRE / 2, centre.y)
                edge = box.right if where == "right" else box.left
                hwire("met3", edge, x, centre.y)
                via2(x, centre.y)
                ends.append(centre.y)
            elif where == "top" and cell is placed["tusmi_filter"]:
                # met2 drop from the filter's top edge to its horizontal track
                y = filter_track_y[net]
                if metal == "met3":
                    via2(centre.x, box.top - WIRE / 2)
                vwire("met2", centre.x, box.top - WIRE / 2, y)
                via2(centre.x, y)
                hwire("met3", centre.x, x, y)
                via2(x, y)
                ends.append(y)
            else:
                raise LayoutError(f"{cell.cell.name}: pin {port} on its {where} side cannot reach the channel")
        if net in ports:
            # up the channel to the macro's top edge
            ends.append(top_y + STUB + STRIP - WIRE / 2)
        vwire("met2", x, min(ends), max(ends))
        if net in ports:
            y = top_y + STUB + STRIP
            label("met2", net, db.DBox(x - 0.5, y - 1.0, x + 0.5, y))

    # ports of the core at the macro's right edge
    for net in ports:
        if net in ("vdd", "vss") or net in channel_nets:
            continue
        (inst, port), = nets[net]
        metal, box, where = by_instance[inst].pin(port)
        if where != "right" or box.right != right_x:
            raise LayoutError(f"port {net} is not at the macro's right edge")
        label(metal, net, box)

    # supplies: met4 stubs out of each cell's supply pins, met5 above
    left_x = -2 * RAIL                           # the clamp's vdd route runs in this margin
    bottom_y = -STUB - RAIL
    strip_y = top_y + STUB
    for cell in placed.values():
        for _, box, where in cell.pins.get("vss", []):
            if where != "bottom":
                continue
            reach = box.bottom - STUB
            via3(box.left, box.bottom, box.right, box.bottom + min(box.height(), 1.0))
            rect("met4", box.left, reach, box.right, box.bottom + min(box.height(), 1.0))
            via4(box.left, reach, box.right, reach + RAIL)
        for _, box, where in cell.pins.get("vdd", []):
            if where != "top":
                continue
            via3(box.left, box.top - min(box.height(), 1.0), box.right, box.top)
            if cell is placed["tusmi_clamp"]:
                # around the bias branch on met4, under the vss plate
                y = box.top + STUB / 2
                rect("met4", box.left, box.top - 1.0, box.right, y + RAIL / 2)
                hwire("met4", -RAIL, box.right, y, RAIL)
                vwire("met4", -RAIL, y, strip_y + STRIP / 2, RAIL)
                via4(-1.75 * RAIL, strip_y + 0.5, -RAIL / 4, strip_y + STRIP - 0.5)
                continue
            rect("met4", box.left, box.top - 1.0, box.right, strip_y + STRIP)
            via4(box.left, strip_y, box.right, strip_y + STRIP)

    # met5: vdd strip along the top, vss plate over the rest
    label("met5", "vdd", db.DBox(left_x, strip_y, right_x, strip_y + STRIP))
    label("met5", "vss", db.DBox(left_x, bottom_y, right_x, strip_y - PLATE_GAP))

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: tusmi.py GDS_FOLDER OUTPUT.gds", file=sys.stderr)
        sys.exit(2)
    try:
        macro(sys.argv[1], "cells", sys.argv[2])
    except LayoutError as error:
        print(f"tusmi.py: {error}", file=sys.stderr)
        sys.exit(1)
