# ------------------------------------------------------------------------------
# tusmi_bias.py    Drawn TUSMI wide-swing bias branch
# ------------------------------------------------------------------------------
import sys

from draw import HEAD, bar_0p69, fingers, hwire, mcon, middle, pin, poly_contact, rect, start, tap, text, tie, via, via2, vwire

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
MIRROR_W       = 4.0                             # every mirror finger, dummies too
MIRROR_L       = 2.0
FEEDER_W       = 4.0
FEEDER_L       = 6.0
DIODE_W        = 2.5
DIODE_L        = 8.0
BAR            = 22.4                            # one bar of a unit finger's 112 um resistor

# finger order along the mirror row, and each finger's drain
MIRROR_ROW     = ["B", "B", "A", "B", "B"]
MIRROR_DRAIN   = {"A": "f", "B": "cg"}

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the guard ring's inner lower corner)
# ------------------------------------------------------------------------------
SD             = 0.5                             # contact column
ISLAND_GAP     = 0.6                             # between diffusion islands of the mirror
NFET_GAP       = 1.0                             # between diffusion islands of the nfet row

RING           = 0.6                             # guard ring width
RES_Y          = RING + 0.8                      # bottom of the bars' poly
RES_TOP        = RES_Y + BAR + 2 * HEAD
BAR_X          = 2.0                             # first bar
BAR_PITCH      = 1.8
BARS           = 20
SF_Y           = RES_TOP + 0.6                   # feeder source to its string
SB_Y           = RES_TOP + 1.2                   # diode source to its strings

NFET_Y         = RES_TOP + 2.2                   # bottom of the nfet row's diffusion
NFET_X         = 1.0
RING_TOP       = NFET_Y + FEEDER_W + 1.34
RING_RIGHT     = 37.6

MIRROR_Y       = RING_TOP + RING + 2.4           # bottom of the mirror's diffusion
MIRROR_X       = 6.0
CG_BUS_Y       = MIRROR_Y - 1.0
NTAP_Y         = MIRROR_Y + MIRROR_W + 1.0
VDD_RAIL       = (NTAP_Y - 0.2, NTAP_Y + 1.8)
VSS_RAIL       = (-1.0, 1.0)
EDGE_X         = RING_RIGHT + RING + 1.3         # right edge, where the signal pins end
CG_DROP_X      = 23.5                            # cg from its bus down to the diode

# ------------------------------------------------------------------------------
# Source resistors
# ------------------------------------------------------------------------------
def resistor_bar(x):
    return bar_0p69(x, RES_Y, BAR)


def string(heads, first_end):
    """Bars in series, joined alternately at the far and the near head.
    Returns the free head at the string's far end."""
    end = 1 - first_end
    for first, second in zip(heads, heads[1:]):
        a, b = first[end], second[end]
        rect("met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        end = 1 - end
    return heads[-1][end]


def resistors():
    """Ten bars in series under the feeder, two strings of five in parallel
    under the diode. Returns the bars' x and heads."""
    xs = [BAR_X + BAR_PITCH * i for i in range(BARS)]
    heads = [resistor_bar(x) for x in xs]
    rect("psdm", xs[0] - 0.455, RES_Y - 0.11, xs[-1] + 0.455, RES_TOP + 0.11)
    rect("rpm", xs[0] - 0.635, RES_Y - 0.2, xs[-1] + 0.635, RES_TOP + 0.2)

    # feeder string from bar 9 leftwards, both of its ends at the top
    last = string(heads[9::-1], 1)
    rect("met1", -RING / 2, last[1], last[2], last[3])

    # diode strings, each from the top down to the ring
    for first in (10, 15):
        last = string(heads[first:first + 5], 1)
        rect("met1", last[0], RING / 2, last[2], last[3])
    return xs, heads


# ------------------------------------------------------------------------------
# Feeder and diode row
# ------------------------------------------------------------------------------
def nfet_row(xs, heads):
    x = NFET_X

    # feeder's dummy, every terminal on the ring
    (left, right), (gate,), edge = fingers(x, NFET_Y, FEEDER_W, [FEEDER_L])
    contact_y = NFET_Y + FEEDER_W + 0.335
    poly_contact(middle(gate), contact_y)
    for band in (left, right):
        tie(band, contact_y)
    hwire("li1", -RING / 2, right[2], contact_y, 0.33)
    x = edge + NFET_GAP

    # feeder, drain f at the left
    (drain, source), (gate,), edge = fingers(x, NFET_Y, FEEDER_W, [FEEDER_L])
    feeder_drain = ((drain[0] + drain[2]) / 2, NFET_Y + FEEDER_W - 0.5)
    y_contact = (middle(gate), NFET_Y + FEEDER_W + 0.335)
    poly_contact(*y_contact)
    mcon(*y_contact)
    via(*y_contact)
    sf_x = (source[0] + source[2]) / 2
    mcon(sf_x, NFET_Y + 0.5)
    vwire("met1", sf_x, NFET_Y + 0.5, SF_Y)
    hwire("met1", sf_x, xs[9], SF_Y)
    vwire("met1", xs[9], SF_Y, heads[9][1][3] - 0.15)
    text("met1", "sf", sf_x, SF_Y)
    x = edge + NFET_GAP

    # wide-swing diode, source sb at the left, LVT
    diode_left = x
    (source, drain), (gate,), edge = fingers(x, NFET_Y, DIODE_W, [DIODE_L])
    cg_y = NFET_Y + DIODE_W + 0.335
    poly_contact(middle(gate), cg_y)
    tie(drain, cg_y)
    hwire("li1", middle(gate), (drain[0] + drain[2]) / 2, cg_y, 0.33)
    sb_x = (source[0] + source[2]) / 2
    mcon(sb_x, NFET_Y + 0.5)
    vwire("met1", sb_x, NFET_Y + 0.5, SB_Y)
    hwire("met1", sb_x, xs[15], SB_Y)
    for first in (10, 15):
        vwire("met1", xs[first], SB_Y, heads[first][1][3] - 0.15)
    text("met1", "sb", sb_x, SB_Y)
    cg_pin_x = (drain[0] + drain[2]) / 2 - 0.75
    x = edge + NFET_GAP

    # diode's dummy, LVT too
    (left, right), (gate,), edge = fingers(x, NFET_Y, DIODE_W, [DIODE_L])
    dummy_y = NFET_Y + DIODE_W + 0.335
    poly_contact(middle(gate), dummy_y)
    for band in (left, right):
        tie(band, dummy_y)
    hwire("li1", left[0], RING_RIGHT + RING / 2, dummy_y, 0.33)

    rect("nsdm", NFET_X - 0.125, NFET_Y - 0.125, edge + 0.125, NFET_Y + FEEDER_W + 0.125)
    rect("lvtn", diode_left - 0.26, NFET_Y - 0.68, edge + 0.26, NFET_Y + DIODE_W + 0.68)

    # cg: diode's gate and drain to the pin and up to the mirror
    mcon(cg_pin_x, cg_y)
    via(cg_pin_x, cg_y)
    mcon(CG_DROP_X, cg_y)
    return feeder_drain, y_contact, (cg_pin_x, cg_y)


# ------------------------------------------------------------------------------
# pfet mirror
# ------------------------------------------------------------------------------
def mirror(feeder_drain):
    """Dummy, the five fingers, dummy, in three islands with XMP1's finger
    alone in the middle, so that every dummy shares diffusion only with a
    vdd source."""
    islands = [[None] + MIRROR_ROW[:2], MIRROR_ROW[2:3], MIRROR_ROW[3:] + [None]]
    x = MIRROR_X
    columns = []
    for island in islands:
        bands, gates, edge = fingers(x, MIRROR_Y, MIRROR_W, [MIRROR_L] * len(island))

        # source, drain, source ... from the left, vdd on every outer dummy column
        nets = []
        for finger in island:
            drain = MIRROR_DRAIN[finger] if finger else "vdd"
            if not nets:
                nets.append("vdd")
            nets.append(drain if nets[-1] == "vdd" else "vdd")
        for band, net in zip(bands, nets):
            columns.append((band, net))

        for finger, gate in zip(island, gates):
            if finger:
                poly_contact(middle(gate), MIRROR_Y - 0.335)
            else:
                poly_contact(middle(gate), MIRROR_Y + MIRROR_W + 0.335)
                hwire("li1", middle(gate) - MIRROR_L / 2 - SD / 2, middle(gate) + MIRROR_L / 2 + SD / 2,
                      MIRROR_Y + MIRROR_W + 0.335, 0.33)
        x = edge + ISLAND_GAP
    right = edge

    # gate line f, XMP1's drain on it
    gate_y = MIRROR_Y - 0.335
    hwire("li1", MIRROR_X, right, gate_y, 0.33)
    cg_xs = []
    for band, net in columns:
        x = (band[0] + band[2]) / 2
        if net == "vdd":
            tie(band, MIRROR_Y + MIRROR_W + 0.335)
            mcon(x, MIRROR_Y + MIRROR_W - 0.4)
            vwire("met1", x, MIRROR_Y + MIRROR_W - 0.4, NTAP_Y + 0.3)
        elif net == "f":
            tie(band, gate_y)
        else:
            mcon(x, MIRROR_Y + 0.4)
            vwire("met1", x, MIRROR_Y + 0.4, CG_BUS_Y)
            cg_xs.append(x)

    # f down to the feeder
    f_x = feeder_drain[0]
    mcon(f_x, gate_y)
    via(f_x, gate_y)
    vwire("met2", f_x, gate_y, feeder_drain[1])
    via(*feeder_drain)
    mcon(*feeder_drain)
    text("li1", "f", f_x, gate_y)

    # cg bus down to the diode
    hwire("met1", min(cg_xs), max(cg_xs + [CG_DROP_X]), CG_BUS_Y)

    # implant, well and its tap on vdd
    rect("psdm", MIRROR_X - 0.125, MIRROR_Y - 0.125, right + 0.125, MIRROR_Y + MIRROR_W + 0.125)
    tap(MIRROR_X, NTAP_Y, right, NTAP_Y + 0.6, "n")
    rect("nwell", MIRROR_X - 0.6, CG_BUS_Y - 0.6, right + 0.6, NTAP_Y + 0.6 + 0.4)
    return MIRROR_X, right


# ------------------------------------------------------------------------------
# Bias branch
# ------------------------------------------------------------------------------
def guard_ring():
    """The side between the nfets and the mirror has no met1, so that f and cg
    cross it on met1."""
    tap(-RING, 0.0, RING_RIGHT + RING, RING)
    tap(-RING, RING_TOP, RING_RIGHT + RING, RING_TOP + RING, metal=False)
    tap(-RING, RING, 0.0, RING_TOP)
    tap(RING_RIGHT, RING, RING_RIGHT + RING, RING_TOP)


def bias(path):
    layout, _ = start("tusmi_bias")
    xs, heads = resistors()
    feeder_drain, y_contact, cg_end = nfet_row(xs, heads)
    vwire("met1", CG_DROP_X, cg_end[1], CG_BUS_Y)
    guard_ring()
    left, right = mirror(feeder_drain)

    # signal pins at the right edge
    for name, (x, y) in (("y", y_contact), ("cg", cg_end)):
        hwire("met2", x, EDGE_X - 0.5, y)
        pin("met2", name, EDGE_X - 1.0, y - 0.5, EDGE_X, y + 0.5)

    # vss rail under the ring, vdd rail over the well's tap
    rect("met3", -RING, VSS_RAIL[0], RING_RIGHT + RING, VSS_RAIL[1])
    for x in range(1, 38, 3):
        via(x, RING / 2)
        via2(x, RING / 2)
    pin("met3", "vss", 17.0, VSS_RAIL[0], 21.0, VSS_RAIL[1])

    rect("met3", -RING, VDD_RAIL[0], RING_RIGHT + RING, VDD_RAIL[1])
    tap_y = NTAP_Y + 0.3
    x = left + 1.0
    while x < right - 0.5:
        via(x, tap_y)
        via2(x, tap_y)
        x += 3.0
    pin("met3", "vdd", 14.0, VDD_RAIL[0], 18.0, VDD_RAIL[1])

    layout.write(path)


if __name__ == "__main__":
    bias(sys.argv[1])
