# ------------------------------------------------------------------------------
# tusmi_core.py    Drawn TUSMI matched core
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20),  "diff":  (65, 20), "tap":   (65, 44),
    "poly":   (66, 20), "licon": (66, 44),  "li1":   (67, 20), "mcon":  (67, 44),
    "met1":   (68, 20), "via":   (68, 44),  "met2":  (69, 20), "via2":  (69, 44),
    "met3":   (70, 20), "via3":  (70, 44),  "met4":  (71, 20), "capm":  (89, 44),
    "nsdm":   (93, 44), "psdm":  (94, 20),  "npc":   (95, 20), "hvi":   (75, 20),
    "lvtn":   (125, 44), "lvid": (81, 60),
}
LABEL_DATATYPE = 5
PIN_DATATYPE   = 16

# ------------------------------------------------------------------------------
# Units and their places
# ------------------------------------------------------------------------------
# mirror gate, unit drain, cascode gate, cascode drain
UNITS = {
    "M1A": ("y", "z1", "cg", "w"),
    "M1B": ("y", "z2", "cg", "w"),
    "M1C": ("y", "z3", "cg", "w"),
    "M1D": ("y", "z4", "cg", "w"),
    "M2":  ("y", "y",  None, None),
    "U0":  ("g", "a0", "cg", "d0"),
    "U1":  ("g", "a1", "cg", "d1"),
    "U2":  ("g", "a2", "cg", "d2"),
    "U3":  ("g", "a3", "cg", "d3"),
    "U4":  ("g", "a4", "cg", "d4"),
    "U5":  ("g", "a5", "cg", "d5"),
    "U6":  ("g", "a6", "cg", "d6"),
    "U7":  ("g", "a7", "cg", "d7"),
}

# Each unit has one finger in the upper row at column c and one in the lower
# row at column -c, so every unit, and with it every group, is centred on
# column 0. Columns -7 and 7 hold dummies.
COLUMNS = {
    -6: "U4", -5: "M1A", -4: "U1", -3: "U2", -2: "M1B", -1: "U5", 0: "M2",
     1: "U6",  2: "M1C",  3: "U3",  4: "U0",  5: "M1D",  6: "U7",
}
DUMMY_COLUMN = 7

# channel tracks, top to bottom
CHANNEL = ["d0", "d1", "d2", "d3", "z1", "z2", "a0", "a1", "a2", "a3", "vss", "y",
           "a4", "a5", "a6", "a7", "z3", "z4", "w", "d4", "d5", "d6", "d7"]

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the channel's centre)
# ------------------------------------------------------------------------------
PITCH          = 7.0                             # column pitch
SD             = 0.5                             # source and drain row
TRACK          = 0.6                             # track pitch
WIRE           = 0.3                             # met1 lane, met2 track
STRAP_WIDTH    = 2.8                             # source strap, met1

CASCODE_Y      = (len(CHANNEL) - 1) * TRACK / 2 + 0.6
MIRROR_Y       = CASCODE_Y + 2.35
STRAP_Y        = MIRROR_Y + 8.4
RING_Y         = STRAP_Y + STRAP_WIDTH + 0.65
VDD_Y          = RING_Y + 1.6
MIRROR_TRACKS  = {"g": MIRROR_Y + 3.5, "y": MIRROR_Y + 5.5}
CASCODE_TRACKS = [CASCODE_Y + 0.75, CASCODE_Y + 1.25]
LANES          = {1: (-1.5, -0.5), -1: (0.5, 1.5)}   # unit drain, cascode drain

ROW_LEFT       = -DUMMY_COLUMN * PITCH - 3.505
ROW_RIGHT      = DUMMY_COLUMN * PITCH + 3.2
BUS_X          = -DUMMY_COLUMN * PITCH - 4.2     # first gate bus left of the rows
RING_LEFT      = -DUMMY_COLUMN * PITCH - 7.0
RING_RIGHT     = DUMMY_COLUMN * PITCH + 4.0

M3_LANE_X      = RING_LEFT - 6.8                 # M3's source lane
M4_X           = RING_LEFT - 8.0                 # M4's diffusion
X_EXIT_Y       = -9.5                            # x down to M4 and up to Cc

MIM            = 35.0
CC_LEFT        = RING_LEFT - 4.0

FAN_X          = RING_RIGHT + 1.5
NFET_BUS_X     = FAN_X + 6.0
TG_N           = NFET_BUS_X + 3.3                # transmission-gate nfets
OUT_X          = TG_N + 4.7
TG_P           = TG_N + 5.4                      # transmission-gate pfets
PFET_BUS_X     = TG_P + 5.3
DRIVER_P       = PFET_BUS_X + 3.5                # driver pfets
DRIVER_N       = DRIVER_P + 3.0                  # driver nfets
DRIVER_Y       = -5.6                            # D0, E0, D1, E1, D2, E2 upwards

SLICES   = {0: 17.6, 1: 14.4, 2: 11.2, 3: 8.0, 4: -9.5, 5: -12.7, 6: -15.9, 7: -19.1}
TG_GATES = {0: ("vdd", "vss"), 1: ("p0", "n0"), 2: ("p1", "n1"), 3: ("p1", "n1"),
            4: ("p2", "n2"), 5: ("p2", "n2"), 6: ("p2", "n2"), 7: ("p2", "n2")}
NFET_BUS = {net: NFET_BUS_X + TRACK * i for i, net in enumerate(("vdd", "p0", "p1", "p2"))}
PFET_BUS = {net: PFET_BUS_X + TRACK * i for i, net in enumerate(("vss", "n0", "n1", "n2"))}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tusmi_core")
frames = [db.DTrans()]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = frames[-1] * db.DBox(x1, y1, x2, y2)
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    top.shapes(layout.layer(*LAYER[layer])).insert(box)


class frame:
    def __init__(self, dx=0.0, dy=0.0, mirror=False):
        move = db.DTrans(db.DVector(dx, dy))
        self.trans = move * db.DTrans(db.DTrans.M0) if mirror else move

    def __enter__(self):
        frames.append(frames[-1] * self.trans)

    def __exit__(self, *args):
        frames.pop()


def label(metal, text, x, y, pin=True):
    number, _ = LAYER[metal]
    point = frames[-1] * db.DPoint(x, y)
    top.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, point.x, point.y))
    if pin:
        top.shapes(layout.layer(number, PIN_DATATYPE)).insert(
            db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1))


def inner_label(metal, net, x, y):
    """Name an inner net as the schematic does. Netgen cannot tell the units
    apart, so without it their nets come out of extraction unnamed and the
    benches cannot probe them."""
    label(metal, ("xref/" if net[0] in "zw" else "xarr/") + net, x, y, pin=False)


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
def contact_row(x1, x2, y1, y2):
    cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06, 0.17, 0.17)
    middle = (y1 + y2) / 2
    band = (x1 + 0.04, middle - 0.165, x2 - 0.04, middle + 0.165)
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
# Finger row
# ------------------------------------------------------------------------------
def fingers(x1, x2, y0, lengths, left=0.15, right=0.15):
    """Diffusion x1..x2 from y0 up, horizontal gates of the given lengths
    between contacted rows, poly past the diffusion by left and right.
    Returns the rows' li1 bands and each gate's (bottom, top)."""
    y = y0
    bands = [contact_row(x1, x2, y, y + SD)]
    gates = []
    for length in lengths:
        y += SD
        rect("poly", x1 - left, y, x2 + right, y + length)
        gates.append((y, y + length))
        y += length
        bands.append(contact_row(x1, x2, y, y + SD))
    rect("diff", x1, y0, x2, y + SD)
    return bands, gates


# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------
def track_y(net):
    return (len(CHANNEL) // 2 - CHANNEL.index(net)) * TRACK


def cascode_tracks():
    nets = []
    for _, _, gate, _ in UNITS.values():
        if gate and gate not in nets:
            nets.append(gate)
    return {net: CASCODE_TRACKS[i] for i, net in enumerate(nets)}


def column_half(column, side, unit):
    """A unit's finger and its cascode's finger, drawn up from the channel in a
    frame that is mirrored for the lower row. unit None draws dummies."""
    mirror_gate, drain, gate, cascode_drain = UNITS[unit] if unit else ("vss",) * 4
    lane_drain, lane_cascode = LANES[side]

    with frame(column * PITCH, 0.0, side < 0):
        # cascode finger
        (cascode_d, cascode_s), ((low, high),) = fingers(-2.0, 2.0, CASCODE_Y, [1.0], left=0.565)
        cascode_gate_y = cascode_tracks().get(gate, CASCODE_TRACKS[0])
        poly_contact(-2.4, cascode_gate_y)
        rect("lvtn", -PITCH / 2, low - 0.18, PITCH / 2, high + 0.18)

        # unit finger
        (unit_d, unit_s), _ = fingers(-3.0, 3.0, MIRROR_Y, [8.0], left=0.5)
        poly_contact(-3.335, MIRROR_TRACKS.get(mirror_gate, MIRROR_TRACKS["g"]))
        cuts("mcon", unit_s[0] + 0.05, unit_s[1] + 0.08, unit_s[2] - 0.05, unit_s[3] - 0.08, 0.17, 0.19)

        if unit is None:
            # every terminal on the strap
            rect("li1", -3.505, cascode_d[1], -3.165, unit_d[3])
            rect("li1", -3.505, cascode_d[1], cascode_d[2], cascode_d[3])
            rect("li1", -3.505, cascode_s[1], cascode_s[2], cascode_s[3])
            rect("li1", -3.505, unit_d[1], unit_d[2], unit_d[3])
            rect("li1", -3.505, cascode_gate_y - 0.165, -2.235, cascode_gate_y + 0.165)
            for y in (CASCODE_Y + 0.25, CASCODE_Y + 1.75, MIRROR_Y + 0.25, MIRROR_TRACKS["g"]):
                mcon(-3.335, y)
            vwire("met1", -3.335, CASCODE_Y + 0.25, STRAP_Y + 1.0, 0.34)
            return

        via(-3.335, MIRROR_TRACKS[mirror_gate])
        mcon(-3.335, MIRROR_TRACKS[mirror_gate])

        if gate is None:
            # dummy cascode over M2, tied to the channel's vss track
            rect("li1", -2.565, cascode_d[1], -2.235, cascode_gate_y + 0.165)
            rect("li1", -2.565, cascode_d[1], cascode_d[2], cascode_d[3])
            rect("li1", 2.1, cascode_d[1], 2.43, cascode_s[3])
            rect("li1", cascode_d[0], cascode_d[1], 2.43, cascode_d[3])
            rect("li1", cascode_s[0], cascode_s[1], 2.43, cascode_s[3])
            cascode_drain = "vss"
        else:
            via(-2.4, cascode_gate_y)
            mcon(-2.4, cascode_gate_y)
            rect("li1", -1.8, cascode_s[1], 1.8, unit_d[3])

        # lanes to the channel
        mcon(lane_drain, MIRROR_Y + 0.25)
        vwire("met1", lane_drain, MIRROR_Y + 0.25, side * track_y(drain))
        via(lane_drain, side * track_y(drain))
        mcon(lane_cascode, CASCODE_Y + 0.25)
        vwire("met1", lane_cascode, CASCODE_Y + 0.25, side * track_y(cascode_drain))
        via(lane_cascode, side * track_y(cascode_drain))


def matched_rows():
    """Both rows with their straps; returns {net: x of each lane} for the channel."""
    lanes = {}
    for column in range(-DUMMY_COLUMN, DUMMY_COLUMN + 1):
        for side in (1, -1):
            unit = COLUMNS.get(side * column) if abs(column) < DUMMY_COLUMN else None
            column_half(column, side, unit)
            if unit:
                _, drain, _, cascode_drain = UNITS[unit]
                lane_drain, lane_cascode = LANES[side]
                lanes.setdefault(drain, []).append(column * PITCH + lane_drain)
                lanes.setdefault(cascode_drain or "vss", []).append(column * PITCH + lane_cascode)

    # source straps, fed from the centre
    for side in (1, -1):
        with frame(mirror=side < 0):
            rect("met1", ROW_LEFT, STRAP_Y, ROW_RIGHT, STRAP_Y + STRAP_WIDTH)
            rect("met1", -2.0, STRAP_Y, 2.0, RING_Y + 0.6)
            rect("nsdm", ROW_LEFT + 0.38, CASCODE_Y - 0.125, ROW_RIGHT - 0.03, MIRROR_Y + 9.125)
    return lanes


def guard_ring():
    width = 0.6
    for y in (RING_Y, -RING_Y - width):
        tap(RING_LEFT - width, y, RING_RIGHT + width, y + width)
    tap(RING_LEFT - width, -RING_Y, RING_LEFT, RING_Y)
    tap(RING_RIGHT, -RING_Y, RING_RIGHT + width, RING_Y)
    label("met1", "vss", 0.0, RING_Y + width / 2)


# ------------------------------------------------------------------------------
# Feedback transistor M3 in its own p-well
# ------------------------------------------------------------------------------
def feedback_device(x0, y0):
    """M3, 8 fingers of 6 um. Magic grows the isolated p-well only about
    0.55 um from taps and diffusion, so the y taps sit 0.3 um from the
    diffusion on three sides. Returns the top of the vdd lane."""
    hole = (-1.3, -1.4, 7.5, 9.9)
    with frame(x0, y0):
        bands, gates = fingers(0.0, 6.0, 0.0, [0.5] * 8, left=0.5)
        rect("nsdm", -0.125, -0.125, 6.125, 8.625)
        rect("lvtn", -0.68, 0.32, 6.33, 8.18)

        # gates to xg
        for low, high in gates:
            poly_contact(-0.335, (low + high) / 2)
        rect("li1", -0.5, gates[0][0] + 0.085, -0.17, gates[-1][1] - 0.085)
        for low, high in gates[::2]:
            mcon(-0.335, high + 0.25)
        vwire("met1", -0.335, 1.25, 7.25)
        label("met1", "xg", -0.335, 4.25)

        # body taps on y
        tap(6.3, -0.9, 6.9, 9.4, metal=False)
        tap(-0.5, -0.9, 6.3, -0.3, metal=False)
        tap(-0.5, 8.8, 6.3, 9.4, metal=False)
        rect("psdm", 6.125, -1.025, 7.025, 9.525)
        for band in bands[::2]:
            rect("li1", band[0], band[1], 6.86, band[3])

        # sources and body to y, drains to vdd
        for band in bands[::2]:
            mcon(4.5, (band[1] + band[3]) / 2)
        mcon(4.5, -0.6)
        vwire("met1", 4.5, -1.15, 8.25)
        via(4.5, -1.15)
        for band in bands[1::2]:
            mcon(1.5, (band[1] + band[3]) / 2)
        vwire("met1", 1.5, 1.25, hole[3] + 0.85)

        # deep n-well under an n-well ring on vdd
        outer = (hole[0] - 1.7, hole[1] - 1.7, hole[2] + 1.7, hole[3] + 1.7)
        rect("dnwell", hole[0] - 1.3, hole[1] - 1.3, hole[2] + 1.3, hole[3] + 1.3)
        rect("nwell", outer[0], outer[1], hole[0], outer[3])
        rect("nwell", hole[2], outer[1], outer[2], outer[3])
        rect("nwell", hole[0], outer[1], hole[2], hole[1])
        rect("nwell", hole[0], hole[3], hole[2], outer[3])
        tap(hole[0] - 1.1, hole[1] - 1.1, hole[0] - 0.6, hole[3] + 1.1, "n")
        tap(hole[2] + 0.6, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1, "n")
        tap(hole[0] - 0.6, hole[1] - 1.1, hole[2] + 0.6, hole[1] - 0.6, "n")
        tap(hole[0] - 0.6, hole[3] + 0.6, hole[2] + 0.6, hole[3] + 1.1, "n")
    return x0 + 1.5, y0 + hole[3] + 0.85


# ------------------------------------------------------------------------------
# Added diode M4
# ------------------------------------------------------------------------------
def added_diode(x0, y0):
    """M4, native and thick-oxide. Without lvid Magic extracts nfet_05v0_nvt,
    and no DRC rule notices. Returns the x contact."""
    with frame(x0, y0):
        bands, gates = fingers(0.0, 4.0, 0.0, [0.9, 0.9], left=0.5)
        rect("nsdm", -0.125, -0.125, 4.125, 3.425)
        rect("lvtn", -0.8, -0.3, 4.45, 3.6)
        rect("lvid", -0.8, -0.3, 4.45, 3.6)
        rect("hvi", -1.1, -0.6, 4.75, 3.9)

        # gates and drain to x
        for low, high in gates:
            poly_contact(-0.335, (low + high) / 2)
        rect("li1", -0.5, gates[0][0] + 0.1, -0.17, gates[-1][1] - 0.1)
        rect("li1", -0.5, bands[1][1], bands[1][2], bands[1][3])
        mcon(-0.335, 1.65)

        # sources to w
        for band in bands[::2]:
            mcon(3.0, (band[1] + band[3]) / 2)
        vwire("met1", 3.0, 0.25, 3.05)
        via(3.0, 3.05)
    return x0 - 0.335, y0 + 1.65


# ------------------------------------------------------------------------------
# Compensation capacitor Cc
# ------------------------------------------------------------------------------
def mim_tile(x, y):
    """One cap_mim_m3_1 of MIM x MIM. The top metal is drawn as strips over the
    via3 columns, because Magic adds a met4-to-met3 term under a full plate
    that the capm between them screens."""
    rect("capm", x, y, x + MIM, y + MIM)
    for i in range(17):
        left = x + 1.4 + 2.0 * i
        rect("met4", left - 0.1, y + 1.0, left + 0.3, y + MIM - 1.0)
        cuts("via3", left, y + 1.4, left + 0.2, y + MIM - 1.4, 0.2, 1.8)


def compensation(x_contact):
    for i in range(4):
        mim_tile(CC_LEFT + i * (MIM + 1.0), -MIM / 2)
    right = CC_LEFT + 4 * MIM + 3.0
    rect("met3", CC_LEFT - 0.5, -RING_Y - 0.6, right + 0.5, RING_Y + 0.6)
    rect("met4", CC_LEFT, -0.5, right, 0.5)
    hwire("met4", x_contact, CC_LEFT + 2.0, X_EXIT_Y, 1.0)

    # bottom plate on the guard ring
    for x in range(-40, 41, 10):
        for y in (RING_Y + 0.3, -RING_Y - 0.3):
            via(x, y)
            via2(x, y)


# ------------------------------------------------------------------------------
# Transmission gates and bit drivers
# ------------------------------------------------------------------------------
def fan_x(k):
    return FAN_X + 0.7 * (k if k < 4 else 11 - k)


def switches():
    bus_ends = {}

    # transmission gates, one slice per unit
    for k, y0 in SLICES.items():
        (n_drain, n_out), _ = fingers(TG_N, TG_N + 4.0, y0, [0.5], left=0.5)
        (p_drain, p_out), _ = fingers(TG_P, TG_P + 4.0, y0, [0.5], right=0.5)
        rect("li1", n_drain[0], n_drain[1], p_drain[2], n_drain[3])
        rect("li1", n_out[0], n_out[1], p_out[2], n_out[3])
        mcon(OUT_X, y0 + 1.25)

        fan = fan_x(k)
        via(fan, track_y(f"d{k}"))
        vwire("met1", fan, track_y(f"d{k}"), y0 + 0.25)
        via(fan, y0 + 0.25)
        hwire("met2", fan, TG_N + 0.6, y0 + 0.25)
        via(TG_N + 0.6, y0 + 0.25)
        mcon(TG_N + 0.6, y0 + 0.25)

        for x, bus, net in zip((TG_N - 0.335, TG_P + 4.335), (NFET_BUS, PFET_BUS), TG_GATES[k]):
            poly_contact(x, y0 + 0.75)
            mcon(x, y0 + 0.75)
            via(x, y0 + 0.75)
            hwire("met2", x, bus[net], y0 + 0.75)
            via(bus[net], y0 + 0.75)
            bus_ends.setdefault(net, []).append(y0 + 0.75)

    rect("nsdm", TG_N - 0.125, SLICES[7] - 0.125, TG_N + 4.125, SLICES[0] + 1.625)
    rect("psdm", TG_P - 0.125, SLICES[7] - 0.125, TG_P + 4.125, SLICES[0] + 1.625)
    vwire("met1", OUT_X, SLICES[7] + 1.25, SLICES[0] + 1.25)
    label("met1", "out", OUT_X, SLICES[3] + 1.25)

    # bit drivers: code to n, n to p
    inputs = ["code0", "n0", "code1", "n1", "code2", "n2"]
    outputs = ["n0", "p0", "n1", "p1", "n2", "p2"]
    for row, (source, output) in enumerate(zip(inputs, outputs)):
        y0 = DRIVER_Y + 2.0 * row
        first = row % 2 == 0
        left, right = (0.15, 0.5) if first else (0.5, 0.15)
        (_, p_out), _ = fingers(DRIVER_P, DRIVER_P + 2.0, y0, [0.15], left=left,
                                right=DRIVER_N - DRIVER_P - 1.0 + right)
        (_, n_out), _ = fingers(DRIVER_N, DRIVER_N + 1.0, y0, [0.15], right=right)
        rect("li1", p_out[0], p_out[1], n_out[2], p_out[3])
        mcon(DRIVER_P + 1.4, y0 + 0.25)
        mcon(DRIVER_N + 0.5, y0 + 0.25)

        mcon(DRIVER_P + 0.5, y0 + 0.9)
        via(DRIVER_P + 0.5, y0 + 0.9)
        bus = PFET_BUS if output[0] == "n" else NFET_BUS
        hwire("met2", DRIVER_P + 0.5, bus[output], y0 + 0.9)
        via(bus[output], y0 + 0.9)
        bus_ends.setdefault(output, []).append(y0 + 0.9)

        x = DRIVER_N + 1.335 if first else DRIVER_P - 0.335
        poly_contact(x, y0 + 0.575)
        mcon(x, y0 + 0.575)
        if first:
            label("met1", source, x, y0 + 0.575)
        else:
            hwire("met1", x, DRIVER_P + 0.5, y0 - 1.1)
            vwire("met1", x, y0 - 1.1, y0 + 0.575)

    top_row = DRIVER_Y + 10.0
    rect("psdm", DRIVER_P - 0.125, DRIVER_Y - 0.125, DRIVER_P + 2.125, top_row + 1.275)
    rect("nsdm", DRIVER_N - 0.125, DRIVER_Y - 0.125, DRIVER_N + 1.125, top_row + 1.275)

    # n-well and taps; Magic wants every diffusion within 15 um of a tap
    well_top = SLICES[0] + 3.4
    rect("nwell", TG_P - 0.6, SLICES[7] - 0.5, DRIVER_P + 2.4, well_top)
    tap(TG_P, well_top - 1.1, DRIVER_P + 2.0, well_top - 0.6, "n")
    tap(PFET_BUS["n2"] + 0.7, DRIVER_Y - 1.8, DRIVER_P + 2.0, DRIVER_Y - 1.3, "n")
    tap(DRIVER_N - 0.2, DRIVER_Y - 1.8, DRIVER_N + 1.2, DRIVER_Y - 1.3, "p")
    tap(RING_RIGHT + 0.6, -RING_Y - 0.6, DRIVER_N + 1.5, -RING_Y, "p")

    # supply rails
    vwire("met1", DRIVER_P + 1.4, DRIVER_Y - 1.55, VDD_Y)
    via(DRIVER_P + 1.4, VDD_Y)
    vwire("met1", DRIVER_N + 0.5, -RING_Y - 0.3, top_row + 0.25)

    # gate buses
    for net, ends in bus_ends.items():
        x = NFET_BUS.get(net, PFET_BUS.get(net))
        vwire("met1", x, min(ends), max(ends))
        if net not in ("vdd", "vss"):
            inner_label("met1", net, x, min(ends))
    vwire("met1", NFET_BUS["vdd"], max(bus_ends["vdd"]), VDD_Y)
    via(NFET_BUS["vdd"], VDD_Y)
    vwire("met1", PFET_BUS["vss"], -RING_Y - 0.3, max(bus_ends["vss"]))


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def channel(lanes):
    ends = {"y": M3_LANE_X, "w": M4_X + 3.0, "vss": RING_RIGHT + 0.3}
    ends.update({f"d{k}": fan_x(k) for k in range(8)})
    for net, xs in lanes.items():
        y = track_y(net)
        hwire("met2", min(xs + [ends.get(net, min(xs))]), max(xs + [ends.get(net, max(xs))]), y)
        if net not in ("vss", "y"):
            inner_label("met2", net, min(xs), y)
    via(RING_RIGHT + 0.3, track_y("vss"))


def gate_buses():
    rows = [(MIRROR_TRACKS[net], net) for net in ("y", "g")]
    rows += [(y, net) for net, y in cascode_tracks().items()]
    buses = {"y": BUS_X}
    for _, net in rows:
        buses.setdefault(net, BUS_X - TRACK * len(buses))

    for y, net in rows:
        for side in (1, -1):
            hwire("met2", buses[net], (DUMMY_COLUMN - 1) * PITCH - 2.2, side * y)
            via(buses[net], side * y)

    for net, x in buses.items():
        ends = [side * y for y, name in rows if name == net for side in (1, -1)]
        if net == "y":
            ends.append(track_y("y"))
            via(x, track_y("y"))
        if net == "x":
            ends.append(X_EXIT_Y)
            via(x, X_EXIT_Y)
            hwire("met2", x, M4_X - 0.335, X_EXIT_Y)
        vwire("met1", x, min(ends), max(ends))
        if net in ("y", "g", "cg"):
            label("met1", net, x, max(ends))


def core(path):
    channel(matched_rows())
    guard_ring()
    gate_buses()

    vdd_x, vdd_y = feedback_device(M3_LANE_X - 4.5, track_y("y") + 1.15)
    vwire("met1", vdd_x, vdd_y, VDD_Y)
    via(vdd_x, VDD_Y)

    x_x, x_y = added_diode(M4_X, track_y("w") - 3.05)
    vwire("met1", x_x, x_y, X_EXIT_Y)
    via(x_x, X_EXIT_Y)
    via2(x_x, X_EXIT_Y)
    via3(x_x, X_EXIT_Y)
    label("met1", "x", x_x, x_y)

    switches()
    hwire("met2", vdd_x, DRIVER_P + 1.4, VDD_Y)
    label("met2", "vdd", 0.0, VDD_Y)

    compensation(x_x)
    layout.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
