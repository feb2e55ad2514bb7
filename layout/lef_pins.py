# ------------------------------------------------------------------------------
# lef_pins.py    Pins and obstructions of the macro's abstract
# ------------------------------------------------------------------------------
# A chip's router reaches a pin only from outside the macro, so every port of
# the top schematic must have a shape on the abstract's boundary, and the
# supplies must be on met4 or met5 where a power grid can land. met1 to met4
# must be obstructed over the whole macro, so that no chip wire runs over it.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tusmi import LayoutError, subckt_ports  # noqa: E402

SUPPLIES       = ("vdd", "vss")
SUPPLY_METALS  = ("met4", "met5")
OBSTRUCTED     = ("met1", "met2", "met3", "met4")
TOLERANCE      = 0.0005                          # um, below the 5 nm grid
PIN_SETBACK    = 0.5                             # um, Magic leaves up to 0.4 um open by a pin


class LefError(Exception):
    pass


def read_macro(path, name):
    """The macro's boundary (x1, y1, x2, y2), its pins as
    {pin: [(layer, (x1, y1, x2, y2))]} and its obstructions as
    {layer: [(x1, y1, x2, y2)]}, in the abstract's own coordinates."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    words = path.read_text().replace(";", " ; ").split()

    origin, size, pins, obstructions = (0.0, 0.0), None, {}, {}
    inside, pin, blocked, layer, i = False, None, False, None, 0
    try:
        while i < len(words):
            word = words[i]
            if word == "MACRO":
                inside = words[i + 1] == name
                i += 2
                continue
            if not inside:
                i += 1
                continue
            if word == "ORIGIN":
                origin = (float(words[i + 1]), float(words[i + 2]))
                i += 3
            elif word == "SIZE":
                if words[i + 2] != "BY":
                    raise LefError(f"{path}: SIZE without BY")
                size = (float(words[i + 1]), float(words[i + 3]))
                i += 4
            elif word == "PIN":
                pin, blocked = words[i + 1], False
                pins.setdefault(pin, [])
                i += 2
            elif word == "OBS":
                pin, blocked = None, True
                i += 1
            elif word == "LAYER":
                layer = words[i + 1]
                i += 2
            elif word == "RECT" and (pin is not None or blocked):
                box = tuple(float(value) for value in words[i + 1:i + 5])
                if len(box) != 4 or words[i + 5] != ";":
                    raise LefError(f"{path}: RECT that is not four numbers")
                if blocked:
                    obstructions.setdefault(layer, []).append(box)
                else:
                    pins[pin].append((layer, box))
                i += 6
            elif word == "POLYGON" and blocked:
                raise LefError(f"{path}: obstruction polygons are not read")
            elif word == "END" and words[i + 1] == name:
                break
            else:
                i += 1
    except (IndexError, ValueError):
        raise LefError(f"{path}: cannot read the macro {name}")
    if size is None:
        raise LefError(f"{path}: no macro {name} with a SIZE")
    left, bottom = -origin[0], -origin[1]
    return (left, bottom, left + size[0], bottom + size[1]), pins, obstructions


def on_boundary(box, frame):
    x1, y1, x2, y2 = box
    left, bottom, right, top = frame
    inside = (x1 >= left - TOLERANCE and x2 <= right + TOLERANCE
              and y1 >= bottom - TOLERANCE and y2 <= top + TOLERANCE)
    touches = (abs(x1 - left) < TOLERANCE or abs(x2 - right) < TOLERANCE
               or abs(y1 - bottom) < TOLERANCE or abs(y2 - top) < TOLERANCE)
    return inside and touches


def region(boxes):
    nm = [[round(value * 1000) for value in box] for box in boxes]
    return db.Region([db.Box(x1, y1, x2, y2) for x1, y1, x2, y2 in nm])


def open_area(frame, pins, obstructions, layer):
    """The part of the macro that a layer's obstructions leave open, less
    what lies within PIN_SETBACK of a pin on that layer: (um2, bounding box)."""
    setback = round(PIN_SETBACK * 1000)
    covered = region(obstructions.get(layer, []))
    covered += region([box for shapes in pins.values() for metal, box in shapes if metal == layer]).sized(setback)
    left = region([frame]) - covered
    box = left.bbox()
    return left.area() * 1e-6, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def check(path, name, ports):
    """Lines of findings, one for each port and each obstructed metal, and
    whether all are met."""
    frame, pins, obstructions = read_macro(path, name)
    lines, good = [], True
    for port in ports:
        shapes = pins.get(port, [])
        edge = [(layer, box) for layer, box in shapes if on_boundary(box, frame)]
        if port in SUPPLIES:
            edge = [(layer, box) for layer, box in edge if layer in SUPPLY_METALS]
        if edge:
            layers = sorted({layer for layer, _ in edge})
            lines.append(f"{port}: at the boundary on {', '.join(layers)}")
        else:
            good = False
            where = "on met4 or met5 " if port in SUPPLIES else ""
            lines.append(f"{port}: no shape {where}at the boundary" if shapes else f"{port}: no pin")
    for extra in sorted(set(pins) - set(ports)):
        good = False
        lines.append(f"{extra}: pin that the schematic does not have")
    for layer in OBSTRUCTED:
        area, (x1, y1, x2, y2) = open_area(frame, pins, obstructions, layer)
        if area > 0:
            good = False
            lines.append(f"{layer}: {area:.3f} um2 open within x {x1:.3f} to {x2:.3f}, y {y1:.3f} to {y2:.3f}")
        else:
            lines.append(f"{layer}: obstructed over the whole macro")
    return lines, good


def main(args):
    if len(args) != 3:
        print("usage: lef_pins.py LEF CELL SCHEMATIC", file=sys.stderr)
        return 2
    path, name, schematic = args
    try:
        lines, good = check(path, name, subckt_ports(schematic, name))
    except (LefError, LayoutError, OSError) as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(f"{name}: {line}")
    print(f"{name}: {'every pin at the boundary, met1 to met4 obstructed' if good else 'abstract incomplete'}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
