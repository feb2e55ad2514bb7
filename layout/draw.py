# ------------------------------------------------------------------------------
# draw.py    Rectangle primitives of the TUSMI layout scripts
# ------------------------------------------------------------------------------
import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYER = {
    "dnwell":  (64, 18), "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":    (66, 20), "polyres": (66, 13), "licon": (66, 44), "li1":  (67, 20),
    "mcon":    (67, 44), "met1":  (68, 20), "via":   (68, 44), "met2":  (69, 20),
    "via2":    (69, 44), "met3":  (70, 20), "via3":  (70, 44), "met4":  (71, 20),
    "via4":    (71, 44), "met5":  (72, 20), "capm":  (89, 44), "nsdm":  (93, 44),
    "psdm":    (94, 20), "npc":   (95, 20), "rpm":   (86, 20), "hvi":   (75, 20),
    "lvtn":    (125, 44), "lvid": (81, 60),
}
LABEL_DATATYPE = 5
PIN_DATATYPE   = 16
GRID           = 0.005

# ------------------------------------------------------------------------------
# Cell being drawn
# ------------------------------------------------------------------------------
# Each script draws one cell, so the cell and its frame stack live here.
layout = None
top = None
frames = [db.DTrans()]
default_wire = 0.3


def start(name, wire=0.3):
    global layout, top, default_wire
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    frames[:] = [db.DTrans()]
    default_wire = wire
    return layout, top


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2, datatype=None):
    number, drawing = LAYER[layer]
    box = frames[-1] * db.DBox(x1, y1, x2, y2)
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    top.shapes(layout.layer(number, drawing if datatype is None else datatype)).insert(box)


class frame:
    """Moves, and optionally mirrors about x, what is drawn inside it."""

    def __init__(self, dx=0.0, dy=0.0, mirror=False):
        move = db.DTrans(db.DVector(dx, dy))
        self.trans = move * db.DTrans(db.DTrans.M0) if mirror else move

    def __enter__(self):
        frames.append(frames[-1] * self.trans)

    def __exit__(self, *args):
        frames.pop()


def text(metal, name, x, y):
    number, _ = LAYER[metal]
    point = frames[-1] * db.DPoint(x, y)
    top.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(name, point.x, point.y))


def pin(metal, name, x1, y1, x2, y2):
    """A port's metal, its pin box and its label, all on the same box."""
    rect(metal, x1, y1, x2, y2)
    rect(metal, x1, y1, x2, y2, PIN_DATATYPE)
    text(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)


def cuts(layer, x1, y1, x2, y2, size, space):
    count_x = max(1, int((x2 - x1 + space) // (size + space)))
    count_y = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    bottom = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def hwire(layer, x1, x2, y, width=None):
    width = default_wire if width is None else width
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=None):
    width = default_wire if width is None else width
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# ------------------------------------------------------------------------------
# Contacts and taps
# ------------------------------------------------------------------------------
def stack(x, y, *squares):
    """Squares centred on (x, y), each a layer and its half width."""
    for layer, half in squares:
        rect(layer, x - half, y - half, x + half, y + half)


def poly_contact(x, y):
    stack(x, y, ("poly", 0.165), ("licon", 0.085), ("npc", 0.185), ("li1", 0.165))


def mcon(x, y):
    stack(x, y, ("mcon", 0.085), ("met1", 0.17))


def via(x, y):
    stack(x, y, ("via", 0.075), ("met1", 0.17), ("met2", 0.17))


def via2(x, y):
    stack(x, y, ("via2", 0.1), ("met2", 0.25), ("met3", 0.25))


def via3(x, y):
    stack(x, y, ("via3", 0.1), ("met3", 0.25), ("met4", 0.25))


def tap(x1, y1, x2, y2, kind="p", metal=True):
    """Taps that abut merge in li1 and met1; overlapping ones would crowd their licons."""
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    rect("li1", x1, y1, x2, y2)
    if metal:
        cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.19)
        rect("met1", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Vertical finger rows
# ------------------------------------------------------------------------------
SD = 0.5                                         # contact column


def contact_column(x1, x2, y1, y2):
    cuts("licon", x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12, 0.17, 0.17)
    centre = (x1 + x2) / 2
    band = (centre - 0.165, y1 + 0.04, centre + 0.165, y2 - 0.04)
    rect("li1", *band)
    return band


def fingers(x0, y0, width, lengths, below=0.5, above=0.5):
    """Diffusion from y0 up by width, vertical gates of the given lengths from
    x0 rightwards between contacted columns, poly past the diffusion by below
    and above. Returns the columns' li1 bands, each gate's (left, right) and
    the diffusion's right edge."""
    x = x0
    bands = [contact_column(x, x + SD, y0, y0 + width)]
    gates = []
    for length in lengths:
        x += SD
        rect("poly", x, y0 - below, x + length, y0 + width + above)
        gates.append((x, x + length))
        x += length
        bands.append(contact_column(x, x + SD, y0, y0 + width))
    rect("diff", x0, y0, x + SD, y0 + width)
    return bands, gates, x + SD


def middle(span):
    return (span[0] + span[1]) / 2


def tie(band, y):
    """Stretches a column's li1 band to the height y."""
    rect("li1", band[0], min(band[1], y - 0.165), band[2], max(band[3], y + 0.165))


# ------------------------------------------------------------------------------
# Poly resistor bar
# ------------------------------------------------------------------------------
HEAD = 2.08                                      # poly past each end of a bar's body


def poly_bar(x, y0, length, width, columns, high_gap):
    """One res_high_po bar of width, centred on x with its poly from y0, in
    the shapes that Magic's own generator draws. Each head holds six mcon in
    every column of columns (left edges from x), the upper head's first
    high_gap above the body. Returns the met1 of its lower and upper head."""
    half = width / 2
    top_y = y0 + length + 2 * HEAD
    body = (y0 + HEAD, y0 + HEAD + length)
    rect("poly", x - half, y0, x + half, top_y)
    rect("polyres", x - half, body[0], x + half, body[1])
    rect("npc", x - half - 0.095, y0 - 0.095, x + half + 0.095, top_y + 0.095)

    # heads
    rect("licon", x - 0.095, body[0] - 2.0, x + 0.095, body[0])
    rect("licon", x - 0.095, body[1], x + 0.095, body[1] + 2.0)
    rect("li1", x - half, y0, x + half, body[0] + 0.08)
    rect("li1", x - half, body[1] - 0.08, x + half, top_y)
    for offset in columns:
        for i in range(6):
            low = body[0] - 0.185 - 0.36 * i
            high = body[1] + high_gap + 0.36 * i
            rect("mcon", x + offset, low, x + offset + 0.17, low + 0.17)
            rect("mcon", x + offset, high, x + offset + 0.17, high + 0.17)
    lower = (x - half + 0.05, y0 + 0.03, x + half - 0.05, body[0] + 0.055)
    upper = (x - half + 0.05, body[1] - 0.055, x + half - 0.05, top_y - 0.03)
    rect("met1", *lower)
    rect("met1", *upper)
    return lower, upper


def bar_0p69(x, y0, length):
    """A res_high_po_0p69 bar, two columns of mcon a head."""
    return poly_bar(x, y0, length, 0.69, (-0.265, 0.095), 0.015)


def bar_0p35(x, y0, length):
    """A res_high_po_0p35 bar, one column of mcon a head."""
    return poly_bar(x, y0, length, 0.35, (-0.085,), 0.01)


# ------------------------------------------------------------------------------
# MIM tile
# ------------------------------------------------------------------------------
def mim_tile(x, y, width, length, contact_y):
    """One cap_mim_m3_1, its top plate reached by one row of via3 under a
    narrow met4 bar. Magic counts met4 over a tile as coupling to the bottom
    plate, which the capm between them screens, so no more met4 is drawn over
    a tile than the bar."""
    rect("capm", x, y, x + width, y + length)
    cuts("via3", x + 1.4, contact_y - 0.1, x + width - 1.4, contact_y + 0.1, 0.2, 1.8)
