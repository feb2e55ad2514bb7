# ------------------------------------------------------------------------------
# tusmi_clamp.py    Drawn TUSMI gate-line clamp
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
PULLUP_W       = 0.5                             # XKP1 and XKP2 in series
PULLUP_L       = 20.0
INVERTER_W     = 1.0                             # XKN
INVERTER_L     = 1.0
CLAMP_W        = 0.42                            # XKC
CLAMP_L        = 4.0

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon":   (66, 44), "li1":   (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":     (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "nsdm":    (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
}
LABEL_DATATYPE = 5
PIN_DATATYPE   = 16

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the p-tap's lower left corner)
# ------------------------------------------------------------------------------
SD             = 0.5                             # contact column
WIRE           = 0.3
LEFT           = 1.0                             # left end of every diffusion
NFET_Y         = 1.5                             # bottom of the nfets' diffusion
CLAMP_X        = 4.0                             # XKC's left end
K_Y            = 3.2                             # k from the inverter to XKC's gate
PULLUP_Y       = 4.4                             # XKP1, XKP2 above it
PULLUP_GAP     = 0.8
WELL_Y         = 3.8
RIGHT          = LEFT + 2 * SD + PULLUP_L        # right end of the pull-up
NTAP_Y         = PULLUP_Y + 2 * PULLUP_W + PULLUP_GAP + 1.0
VSS_RAIL       = (-1.0, 1.0)
VDD_RAIL       = (NTAP_Y - 0.3, NTAP_Y + 1.7)
EDGE_X         = RIGHT + 2.0                     # right edge, where the signal pins end

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tusmi_clamp")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, datatype=None):
    number, drawing = LAYER[layer]
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(number, drawing if datatype is None else datatype)).insert(box)


def inner_label(metal, text, x, y):
    number, _ = LAYER[metal]
    top.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, x, y))


def pin(metal, text, x1, y1, x2, y2):
    """A port's end: metal, pin box and label, all on the same rectangle."""
    rect(metal, x1, y1, x2, y2)
    rect(metal, x1, y1, x2, y2, PIN_DATATYPE)
    inner_label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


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


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# ------------------------------------------------------------------------------
# Contacts and taps
# ------------------------------------------------------------------------------
def contact_column(x1, x2, y1, y2):
    cuts("licon", x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12, 0.17, 0.17)
    middle = (x1 + x2) / 2
    band = (middle - 0.165, y1 + 0.04, middle + 0.165, y2 - 0.04)
    rect("li1", *band)
    return band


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
# Finger row
# ------------------------------------------------------------------------------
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
# Clamp
# ------------------------------------------------------------------------------
def nfets():
    """XKN and XKC on the p-tap. XKN's gate poly runs on up into the
    pull-up's gates, so x needs no wire between them. Returns XKN's drain
    band and the ends of k and g."""
    (drain, source), (gate,), _ = fingers(LEFT, NFET_Y, INVERTER_W, [INVERTER_L], below=0.15, above=0.0)
    rect("poly", gate[0], NFET_Y + INVERTER_W, gate[1], PULLUP_Y)
    tie(source, 0.25)

    (source, drain_g), (gate,), edge = fingers(CLAMP_X, NFET_Y, CLAMP_W, [CLAMP_L], below=0.15)
    tie(source, 0.25)
    k_end = (middle(gate), NFET_Y + CLAMP_W + 0.335)
    poly_contact(*k_end)
    mcon(*k_end)
    g_end = ((drain_g[0] + drain_g[2]) / 2, NFET_Y + CLAMP_W / 2)
    mcon(*g_end)
    via(*g_end)
    rect("nsdm", LEFT - 0.125, NFET_Y - 0.125, edge + 0.125, NFET_Y + INVERTER_W + 0.125)
    return drain, k_end, g_end


def pullup():
    """XKP1 under XKP2, their gates one poly plate, kp joined at the right.
    Returns the k band and the x contact."""
    lower, (gate,), _ = fingers(LEFT, PULLUP_Y, PULLUP_W, [PULLUP_L], below=0.5, above=0.0)
    upper_y = PULLUP_Y + PULLUP_W + PULLUP_GAP
    upper, _, edge = fingers(LEFT, upper_y, PULLUP_W, [PULLUP_L], below=0.0, above=0.5)
    rect("poly", gate[0], PULLUP_Y + PULLUP_W, gate[1], upper_y)
    rect("li1", lower[1][0], lower[1][1], lower[1][2], upper[1][3])
    inner_label("li1", "kp", (lower[1][0] + lower[1][2]) / 2, upper_y - PULLUP_GAP / 2)

    # source on the n-tap
    tie(upper[0], NTAP_Y + 0.25)
    tap(LEFT, NTAP_Y, edge, NTAP_Y + 0.5, "n")
    rect("psdm", LEFT - 0.125, PULLUP_Y - 0.125, edge + 0.125, upper_y + PULLUP_W + 0.125)
    rect("nwell", LEFT - 0.6, WELL_Y, edge + 0.6, NTAP_Y + 0.9)

    x_end = (gate[1] - 1.5, PULLUP_Y - 0.335)
    poly_contact(*x_end)
    mcon(*x_end)
    via(*x_end)
    return lower[0], x_end


def clamp(path):
    inverter_drain, k_end, g_end = nfets()
    k_band, x_end = pullup()

    # k: pull-up, inverter and XKC's gate
    k_x = (k_band[0] + k_band[2]) / 2
    mcon(k_x, PULLUP_Y + PULLUP_W / 2)
    mcon(k_x, NFET_Y + INVERTER_W / 2)
    vwire("met1", k_x, NFET_Y + INVERTER_W / 2, PULLUP_Y + PULLUP_W / 2)
    hwire("met1", k_x, k_end[0], K_Y)
    vwire("met1", k_end[0], k_end[1], K_Y)
    inner_label("met1", "k", k_x, K_Y)

    # signal pins at the right edge
    for name, (x, y) in (("x", x_end), ("g", g_end)):
        hwire("met2", x, EDGE_X - 0.5, y)
        pin("met2", name, EDGE_X - 1.0, y - 0.5, EDGE_X, y + 0.5)

    # p-tap on the vss rail, n-tap under the vdd rail
    tap(0.0, 0.0, RIGHT, 0.5)
    rect("met3", 0.0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    rect("met3", 0.0, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    for x in range(2, int(RIGHT), 3):
        for y in (0.25, NTAP_Y + 0.25):
            via(x, y)
            via2(x, y)
    pin("met3", "vss", RIGHT / 2 - 2.0, VSS_RAIL[0], RIGHT / 2 + 2.0, VSS_RAIL[1])
    pin("met3", "vdd", RIGHT / 2 - 2.0, VDD_RAIL[0], RIGHT / 2 + 2.0, VDD_RAIL[1])

    layout.write(path)


if __name__ == "__main__":
    clamp(sys.argv[1])
