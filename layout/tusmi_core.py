# ------------------------------------------------------------------------------
# tusmi_core.py    Drawn TUSMI matched core
# ------------------------------------------------------------------------------
import sys

from draw import HEAD, bar_0p69, cuts, frame, hwire, mcon, mim_tile, pin, poly_contact, rect, start, tap, text, via, via2, via3, vwire

# ------------------------------------------------------------------------------
# Unit size (um)
# ------------------------------------------------------------------------------
UNIT_W         = 8.0                             # unit finger width
UNIT_L         = 6.0                             # unit finger length
RES_L          = 112.0                           # source resistor of one finger
M3_W           = 2.5                             # native M3, narrow for the no-reference case
RES_BARS       = 5                               # straight bars in series, odd
SWITCH_W       = 8.0                             # range switch, wide for supply rejection
SWITCH_L       = 0.15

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

# The finger of each array unit that the low range stops (1 upper, 2 lower).
# Every group of two or more units stops half its fingers in each row.
STOPPED   = {"U0": 1, "U1": 2, "U2": 1, "U3": 2, "U4": 2, "U5": 1, "U6": 1, "U7": 2}
STOP_GATE = "nr"


def sources(unit):
    """Source nets of a unit's upper and lower finger, as the schematic names them."""
    if unit == "M2":
        return "xmas/sm1", "xmas/sm2"
    if unit.startswith("M1"):
        return tuple(f"xref/s{'ABCD'.index(unit[2]) + 1}{finger}" for finger in (1, 2))
    return tuple(f"xarr/s{unit[1]}{finger}" for finger in (1, 2))


# channel tracks, top to bottom
CHANNEL = ["d0", "d1", "d2", "d3", "z1", "z2", "a0", "a1", "a2", "a3", "vss", "y",
           "a4", "a5", "a6", "a7", "z3", "z4", "w", "d4", "d5", "d6", "d7"]

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the channel's centre)
# ------------------------------------------------------------------------------
HALF           = UNIT_W / 2
PITCH          = UNIT_W + 1.0                    # column pitch
SD             = 0.5                             # source and drain row
TRACK          = 0.6                             # track pitch
WIRE           = 0.3                             # met1 lane, met2 track
GATE_X         = -HALF - 0.335                   # unit gate contacts

CASCODE_Y      = (len(CHANNEL) - 1) * TRACK / 2 + 0.6
MIRROR_Y       = CASCODE_Y + 2.35
UNIT_TOP       = MIRROR_Y + 2 * SD + UNIT_L
TAP_Y          = UNIT_TOP + 0.35                 # substrate strip over each row
MIRROR_TRACKS  = {"g": MIRROR_Y + SD + UNIT_L * 3 / 8, "y": MIRROR_Y + SD + UNIT_L * 5 / 8}
CASCODE_TRACKS = [CASCODE_Y + 0.75, CASCODE_Y + 1.25]
LANES          = {1: (-1.5, -0.5), -1: (0.5, 1.5)}   # unit drain, cascode drain

BAR            = round(RES_L / RES_BARS / 0.005) * 0.005
BAR_PITCH      = PITCH / RES_BARS
RES_Y          = TAP_Y + 1.4                     # bottom of the bars' poly
RES_TOP        = RES_Y + BAR + 2 * HEAD
SWITCH_Y       = RES_TOP + 0.6                   # range switches, nsdm clear of rpm
SWITCH_X       = -SWITCH_W / 2                   # drain row spans every bar head
SWITCH_TRACKS  = {STOP_GATE: SWITCH_Y + 1.65, "vdd": SWITCH_Y + 2.25}
RING_Y         = SWITCH_Y + 2.85
VDD_Y          = RING_Y + 1.6

ROW_LEFT       = -DUMMY_COLUMN * PITCH - HALF - 0.505
ROW_RIGHT      = DUMMY_COLUMN * PITCH + HALF + 0.2
BUS_X          = -DUMMY_COLUMN * PITCH - HALF - 1.2   # first gate bus left of the rows
RING_LEFT      = -DUMMY_COLUMN * PITCH - HALF - 4.0
RING_RIGHT     = DUMMY_COLUMN * PITCH + HALF + 1.0

NATIVE_X       = RING_LEFT - 8.0                 # M3 and M4
M3_Y           = 0.8
M3_LANE_X      = NATIVE_X + 1.2                  # M3's source lane
X_EXIT_Y       = -9.5                            # x down to M4 and to Cc

MIM            = 35.0
MIM_GAP        = 1.0
CC_LEFT        = NATIVE_X - 1.1
CC_TOP         = -RING_Y - 2.6

FAN_X          = RING_RIGHT + 1.5
NFET_BUS_X     = FAN_X + 6.0
TG_N           = NFET_BUS_X + 3.3                # transmission-gate nfets
OUT_X          = TG_N + 4.7
TG_P           = TG_N + 5.4                      # transmission-gate pfets
PFET_BUS_X     = TG_P + 5.3
DRIVER_P       = PFET_BUS_X + 3.5                # driver pfets
DRIVER_N       = DRIVER_P + 3.0                  # driver nfets
DRIVER_Y       = -5.6                            # D0, E0, D1, E1, D2, E2, DR, ER upwards

SLICES   = {0: 17.6, 1: 14.4, 2: 11.2, 3: 8.0, 4: -9.5, 5: -12.7, 6: -15.9, 7: -19.1}
TG_GATES = {0: ("vdd", "vss"), 1: ("p0", "n0"), 2: ("p1", "n1"), 3: ("p1", "n1"),
            4: ("p2", "n2"), 5: ("p2", "n2"), 6: ("p2", "n2"), 7: ("p2", "n2")}


def gate_bus(side, first, start):
    """Bus tracks for the nets that drive one side of the transmission gates."""
    nets = [first] + sorted({gates[side] for gates in TG_GATES.values()} - {first})
    return {net: start + TRACK * i for i, net in enumerate(nets)}


NFET_BUS = gate_bus(0, "vdd", NFET_BUS_X)
PFET_BUS = gate_bus(1, "vss", PFET_BUS_X)
RANGE_X  = max(PFET_BUS.values()) + TRACK        # met3 riser to the range switches

# ------------------------------------------------------------------------------
# Cell edges and pins
# ------------------------------------------------------------------------------
LEFT_EDGE      = CC_LEFT - 0.5                   # Cc's bottom plate
RIGHT_EDGE     = DRIVER_N + 3.0
TOP_EDGE       = VDD_Y + 1.5
BOTTOM_EDGE    = CC_TOP - MIM - 1.5              # vss tab under Cc's bottom plate
PIN            = 1.0                             # signal pin side
RAIL_PIN       = 3.0                             # vdd and vss pin width
OUT_Y          = SLICES[3] + 2.35                # between slices 3 and 2
X_DROP_Y       = CC_TOP + 2.85                   # x up to met4, just above Cc


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
def inner_label(metal, net, x, y):
    """Name an inner net as the schematic does. Netgen cannot tell the units
    apart, so without it their nets come out of extraction unnamed and the
    benches cannot probe them."""
    if "/" not in net:
        net = ("xref/" if net[0] in "zw" else "xarr/") + net
    text(metal, net, x, y)


# ------------------------------------------------------------------------------
# Contacts and taps
# ------------------------------------------------------------------------------
def contact_row(x1, x2, y1, y2):
    cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06, 0.17, 0.17)
    middle = (y1 + y2) / 2
    band = (x1 + 0.04, middle - 0.165, x2 - 0.04, middle + 0.165)
    rect("li1", *band)
    return band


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
# Source resistors
# ------------------------------------------------------------------------------
def resistor_bar(x):
    return bar_0p69(x, RES_Y, BAR)


def source_resistor(source_y, dummy):
    """The bars of one finger's resistor in series, from the finger's source
    row to the guard ring. Dummy bars have both heads on vss."""
    xs = [(i - (RES_BARS - 1) / 2) * BAR_PITCH for i in range(RES_BARS)]
    heads = [resistor_bar(x) for x in xs]

    if dummy:
        for (lower, upper), x in zip(heads, xs):
            rect("li1", x - 0.345, TAP_Y + 0.3, x + 0.345, RES_Y + 0.1)
            rect("met1", upper[0], upper[1], upper[2], RING_Y + 0.3)
        return

    # series joins, alternately at the upper and lower heads
    for i in range(RES_BARS - 1):
        end = 1 if i % 2 == 0 else 0
        first, second = heads[i][end], heads[i + 1][end]
        rect("met1", first[0], first[1], second[2], first[3])

    # first bar to the source row
    lower = heads[0][0]
    rect("met1", lower[0], source_y, lower[2], lower[1])


def range_switch(gate):
    """The range switch over a finger's resistor, drain to the last bar's
    upper head, source to the guard ring and gate to its track. gate None
    draws a dummy with every terminal on the ring."""
    (drain, source), _ = fingers(SWITCH_X, SWITCH_X + SWITCH_W, SWITCH_Y, [SWITCH_L], left=0.5)
    for band in (drain, source):
        cuts("mcon", band[0] + 0.05, band[1] + 0.08, band[2] - 0.05, band[3] - 0.08, 0.17, 0.19)
        rect("met1", *band)
    last_bar = (RES_BARS - 1) / 2 * BAR_PITCH
    rect("met1", last_bar - 0.295, RES_TOP - 0.1, last_bar + 0.295, drain[3])
    rect("met1", source[0], source[1], source[2], RING_Y + 0.3)

    gate_x, gate_y = SWITCH_X - 0.335, SWITCH_Y + SD + SWITCH_L / 2
    poly_contact(gate_x, gate_y)
    mcon(gate_x, gate_y)
    if gate is None:
        vwire("met1", gate_x, gate_y, RING_Y + 0.3)
        return
    vwire("met1", gate_x, gate_y, SWITCH_TRACKS[gate])
    via(gate_x, SWITCH_TRACKS[gate])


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
    """A unit's finger, its cascode's finger, the finger's source resistor and
    its range switch, drawn up from the channel in a frame that is mirrored
    for the lower row. unit None draws dummies."""
    mirror_gate, drain, gate, cascode_drain = UNITS[unit] if unit else ("vss",) * 4
    lane_drain, lane_cascode = LANES[side]

    with frame(column * PITCH, 0.0, side < 0):
        # cascode finger
        (cascode_d, cascode_s), ((low, high),) = fingers(-2.0, 2.0, CASCODE_Y, [1.0], left=0.565)
        cascode_gate_y = cascode_tracks().get(gate, CASCODE_TRACKS[0])
        poly_contact(-2.4, cascode_gate_y)
        rect("lvtn", -PITCH / 2, low - 0.18, PITCH / 2, high + 0.18)

        # unit finger and its source row
        (unit_d, unit_s), _ = fingers(-HALF, HALF, MIRROR_Y, [UNIT_L], left=0.5)
        poly_contact(GATE_X, MIRROR_TRACKS.get(mirror_gate, MIRROR_TRACKS["g"]))
        cuts("mcon", unit_s[0] + 0.05, unit_s[1] + 0.08, unit_s[2] - 0.05, unit_s[3] - 0.08, 0.17, 0.19)
        rect("met1", GATE_X - 0.17 if unit is None else unit_s[0], unit_s[1], unit_s[2], unit_s[3])
        source_resistor(unit_s[1], unit is None)
        finger = 1 if side > 0 else 2
        range_switch(None if unit is None else STOP_GATE if STOPPED.get(unit) == finger else "vdd")

        if unit is None:
            # every terminal on the substrate strip
            rect("li1", GATE_X - 0.17, cascode_d[1], GATE_X + 0.17, unit_d[3])
            rect("li1", GATE_X - 0.17, cascode_d[1], cascode_d[2], cascode_d[3])
            rect("li1", GATE_X - 0.17, cascode_s[1], cascode_s[2], cascode_s[3])
            rect("li1", GATE_X - 0.17, unit_d[1], unit_d[2], unit_d[3])
            rect("li1", GATE_X - 0.17, cascode_gate_y - 0.165, -2.235, cascode_gate_y + 0.165)
            for y in (CASCODE_Y + 0.25, CASCODE_Y + 1.75, MIRROR_Y + 0.25, MIRROR_TRACKS["g"],
                      TAP_Y + 0.3):
                mcon(GATE_X, y)
            vwire("met1", GATE_X, CASCODE_Y + 0.25, TAP_Y + 0.3, 0.34)
            return

        text("met1", sources(unit)[side < 0], 0.0, (unit_s[1] + unit_s[3]) / 2)
        via(GATE_X, MIRROR_TRACKS[mirror_gate])
        mcon(GATE_X, MIRROR_TRACKS[mirror_gate])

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
    """Both rows with their resistors; returns {net: x of each lane} for the channel."""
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

    # implants and the substrate strip between the units and their resistors
    first_bar = -DUMMY_COLUMN * PITCH - (RES_BARS - 1) / 2 * BAR_PITCH
    for side in (1, -1):
        with frame(mirror=side < 0):
            rect("nsdm", ROW_LEFT + 0.38, CASCODE_Y - 0.125, ROW_RIGHT - 0.03, UNIT_TOP + 0.125)
            tap(RING_LEFT, TAP_Y, RING_RIGHT, TAP_Y + 0.6, metal=False)
            rect("psdm", first_bar - 0.455, RES_Y - 0.11, -first_bar + 0.455, RES_TOP + 0.11)
            rect("rpm", first_bar - 0.635, RES_Y - 0.2, -first_bar + 0.635, RES_TOP + 0.2)
            rect("nsdm", ROW_LEFT, SWITCH_Y - 0.125, ROW_RIGHT, SWITCH_Y + 2 * SD + SWITCH_L + 0.125)
    return lanes


def guard_ring():
    width = 0.6
    for y in (RING_Y, -RING_Y - width):
        tap(RING_LEFT - width, y, RING_RIGHT + width, y + width)
    tap(RING_LEFT - width, -RING_Y, RING_LEFT, RING_Y)
    tap(RING_RIGHT, -RING_Y, RING_RIGHT + width, RING_Y)


# ------------------------------------------------------------------------------
# Native devices M3 and M4
# ------------------------------------------------------------------------------
def native(x0, y0, lengths, width=4.0):
    """nfet_03v3_nvt fingers with their gates joined on li1 at the
    left. Without lvid Magic extracts nfet_05v0_nvt, and no DRC rule notices.
    Returns the contact rows' li1 bands and the gates' contact point."""
    with frame(x0, y0):
        bands, gates = fingers(0.0, width, 0.0, lengths, left=0.5)
        height = bands[-1][3] + 0.085
        rect("nsdm", -0.125, -0.125, width + 0.125, height + 0.125)
        rect("lvtn", -0.8, -0.3, width + 0.45, height + 0.3)
        rect("lvid", -0.8, -0.3, width + 0.45, height + 0.3)
        rect("hvi", -1.1, -0.6, width + 0.75, height + 0.6)
        for low, high in gates:
            poly_contact(-0.335, (low + high) / 2)
        rect("li1", -0.5, gates[0][0] + 0.1, -0.17, gates[-1][1] - 0.1)
    return [(band[0] + x0, band[1] + y0, band[2] + x0, band[3] + y0) for band in bands], \
        (x0 - 0.335, y0 + (gates[0][0] + gates[-1][1]) / 2)


def feedback_device():
    """M3, body on the substrate. Returns its drain's x."""
    (source, drain), (gate_x, gate_y) = native(NATIVE_X, M3_Y, [0.9], M3_W)
    mcon(gate_x, gate_y)
    via(gate_x, gate_y)
    pin("met2", "xg", LEFT_EDGE, gate_y - PIN / 2, gate_x + 0.17, gate_y + PIN / 2)

    mcon(M3_LANE_X, (source[1] + source[3]) / 2)
    vwire("met1", M3_LANE_X, (source[1] + source[3]) / 2, track_y("y"))
    via(M3_LANE_X, track_y("y"))

    drain_x = NATIVE_X + M3_W - 0.5
    mcon(drain_x, (drain[1] + drain[3]) / 2)
    vwire("met1", drain_x, (drain[1] + drain[3]) / 2, VDD_Y)
    via(drain_x, VDD_Y)
    return drain_x


def added_diode():
    """M4, gates and drain to x, sources to w. Returns the x contact."""
    y0 = track_y("w") - 3.05
    (source, drain, source_top), (gate_x, gate_y) = native(NATIVE_X, y0, [0.9, 0.9])
    rect("li1", gate_x - 0.165, drain[1], drain[2], drain[3])
    mcon(gate_x, y0 + 1.65)

    lane = NATIVE_X + 3.0
    for band in (source, source_top):
        mcon(lane, (band[1] + band[3]) / 2)
    vwire("met1", lane, y0 + 0.25, track_y("w"))
    via(lane, track_y("w"))
    return gate_x, y0 + 1.65


# ------------------------------------------------------------------------------
# Compensation capacitor Cc
# ------------------------------------------------------------------------------
def compensation(x_contact):
    """Four tiles in a row under the guard ring, their bottom plate on the
    vss plate that covers the matched rows."""
    bottom = CC_TOP - MIM
    right = CC_LEFT + 4 * MIM + 3 * MIM_GAP
    bar_y = CC_TOP - 1.25
    for i in range(4):
        mim_tile(CC_LEFT + i * (MIM + MIM_GAP), bottom, MIM, MIM, bar_y)
    rect("met3", LEFT_EDGE, bottom - 0.5, right + 0.5, -RING_Y - 0.6)
    rect("met3", RING_LEFT - 0.6, -RING_Y - 0.6, RING_RIGHT + 0.6, RING_Y + 0.6)

    # top plate bar and the drop from M4
    hwire("met4", min(x_contact, CC_LEFT + 1.2), right - 1.2, bar_y, 0.5)
    vwire("met4", x_contact, X_DROP_Y, bar_y, 0.5)

    # vss pin on a tab below the bottom plate, clear of the tiles
    middle = (CC_LEFT + right) / 2
    pin("met3", "vss", middle - RAIL_PIN / 2, BOTTOM_EDGE, middle + RAIL_PIN / 2, bottom - 0.5)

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
    buses = {**NFET_BUS, **PFET_BUS}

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
    via(OUT_X, OUT_Y)
    hwire("met2", OUT_X, RIGHT_EDGE - PIN, OUT_Y)
    pin("met2", "out", RIGHT_EDGE - PIN, OUT_Y - PIN / 2, RIGHT_EDGE, OUT_Y + PIN / 2)

    # bit drivers and the range driver: pin to n, n to p
    inputs = ["code0", "n0", "code1", "n1", "code2", "n2", "range", "nr"]
    outputs = ["n0", "p0", "n1", "p1", "n2", "p2", "nr", "pr"]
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
        if output in buses:
            hwire("met2", DRIVER_P + 0.5, buses[output], y0 + 0.9)
            via(buses[output], y0 + 0.9)
            bus_ends.setdefault(output, []).append(y0 + 0.9)
        elif output == STOP_GATE:
            hwire("met2", DRIVER_P + 0.5, RANGE_X, y0 + 0.9)
            via2(RANGE_X, y0 + 0.9)

        x = DRIVER_N + 1.335 if first else DRIVER_P - 0.335
        poly_contact(x, y0 + 0.575)
        mcon(x, y0 + 0.575)
        if first:
            via(x, y0 + 0.575)
            pin("met2", source, x - 0.17, y0 + 0.075, RIGHT_EDGE, y0 + 1.075)
        else:
            hwire("met1", x, DRIVER_P + 0.5, y0 - 1.1)
            vwire("met1", x, y0 - 1.1, y0 + 0.575)

    top_row = DRIVER_Y + 2.0 * (len(inputs) - 1)
    rect("psdm", DRIVER_P - 0.125, DRIVER_Y - 0.125, DRIVER_P + 2.125, top_row + 1.275)
    rect("nsdm", DRIVER_N - 0.125, DRIVER_Y - 0.125, DRIVER_N + 1.125, top_row + 1.275)

    # n-well and taps; Magic wants every diffusion within 15 um of a tap
    well_top = SLICES[0] + 3.4
    rect("nwell", TG_P - 0.6, SLICES[7] - 0.5, DRIVER_P + 2.4, well_top)
    tap(TG_P, well_top - 1.1, DRIVER_P + 2.0, well_top - 0.6, "n")
    tap(max(PFET_BUS.values()) + 0.7, DRIVER_Y - 1.8, DRIVER_P + 2.0, DRIVER_Y - 1.3, "n")
    tap(DRIVER_N - 0.2, DRIVER_Y - 1.8, DRIVER_N + 1.2, DRIVER_Y - 1.3, "p")
    tap(DRIVER_N - 0.2, top_row + 1.9, DRIVER_N + 1.2, top_row + 2.4, "p")
    tap(RING_RIGHT + 0.6, -RING_Y - 0.6, DRIVER_N + 1.5, -RING_Y)

    # supply rails, vdd down to the lower range switches' track
    vwire("met1", DRIVER_P + 1.4, -SWITCH_TRACKS["vdd"], VDD_Y)
    via(DRIVER_P + 1.4, VDD_Y)
    vwire("met1", DRIVER_N + 0.5, -RING_Y - 0.3, top_row + 2.15)

    # gate buses
    for net, ends in bus_ends.items():
        x = buses[net]
        vwire("met1", x, min(ends), max(ends))
        if net not in ("vdd", "vss"):
            inner_label("met1", net, x, min(ends))
    vwire("met1", NFET_BUS["vdd"], max(bus_ends["vdd"]), VDD_Y)
    via(NFET_BUS["vdd"], VDD_Y)
    vwire("met1", PFET_BUS["vss"], -RING_Y - 0.3, max(bus_ends["vss"]))

    # range switch gate tracks and their riser
    for side in (1, -1):
        for net, y in SWITCH_TRACKS.items():
            end = RANGE_X if net == STOP_GATE else DRIVER_P + 1.4
            hwire("met2", ROW_LEFT, end, side * y)
            if net == STOP_GATE:
                via2(end, side * y)
                inner_label("met2", net, ROW_LEFT, side * y)
            else:
                via(end, side * y)
    vwire("met3", RANGE_X, -SWITCH_TRACKS[STOP_GATE], SWITCH_TRACKS[STOP_GATE], 0.5)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def channel(lanes):
    ends = {"y": M3_LANE_X, "w": NATIVE_X + 3.0, "vss": RING_RIGHT + 0.3}
    ends.update({f"d{k}": fan_x(k) for k in range(8)})
    for net, xs in lanes.items():
        y = track_y(net)
        hwire("met2", min(xs + [ends.get(net, min(xs))]), max(xs + [ends.get(net, max(xs))]), y)
        if net not in ("vss", "y"):
            inner_label("met2", net, min(xs), y)
    via(RING_RIGHT + 0.3, track_y("vss"))


def gate_buses(x_contact):
    """Gate tracks run over every column, dummies too, so that every matched
    gate has the same met2 above it."""
    rows = [(MIRROR_TRACKS[net], net) for net in ("y", "g")]
    rows += [(y, net) for net, y in cascode_tracks().items()]
    buses = {"y": BUS_X}
    for _, net in rows:
        buses.setdefault(net, BUS_X - TRACK * len(buses))

    for y, net in rows:
        for side in (1, -1):
            hwire("met2", buses[net], ROW_RIGHT, side * y)
            via(buses[net], side * y)

    for net, x in buses.items():
        ends = [side * y for y, name in rows if name == net for side in (1, -1)]
        if net == "y":
            ends.append(track_y("y"))
            via(x, track_y("y"))
        if net == "x":
            ends.append(X_EXIT_Y)
            via(x, X_EXIT_Y)
            hwire("met2", x, x_contact, X_EXIT_Y)
        vwire("met1", x, min(ends), max(ends))
        if net in ("y", "g", "cg"):
            hwire("met2", LEFT_EDGE + PIN, x, max(ends))
            pin("met2", net, LEFT_EDGE, max(ends) - PIN / 2, LEFT_EDGE + PIN, max(ends) + PIN / 2)


def core(path):
    layout, _ = start("tusmi_core")
    channel(matched_rows())
    guard_ring()

    # x on met2 down to Cc, so that it meets met4 only there
    x_x, x_y = added_diode()
    vwire("met1", x_x, x_y, X_EXIT_Y)
    via(x_x, X_EXIT_Y)
    pin("met2", "x", LEFT_EDGE, X_EXIT_Y - PIN / 2, x_x + 0.17, X_EXIT_Y + PIN / 2)
    vwire("met2", x_x, X_EXIT_Y, X_DROP_Y)
    via2(x_x, X_DROP_Y)
    via3(x_x, X_DROP_Y)
    gate_buses(x_x)

    vdd_x = feedback_device()
    switches()
    hwire("met2", vdd_x, DRIVER_P + 1.4, VDD_Y)

    # vdd pin above the vss plate
    rect("met2", -RAIL_PIN / 2, VDD_Y - 0.25, RAIL_PIN / 2, VDD_Y + 0.25)
    cuts("via2", -RAIL_PIN / 2 + 0.1, VDD_Y - 0.1, RAIL_PIN / 2 - 0.1, VDD_Y + 0.1, 0.2, 0.2)
    pin("met3", "vdd", -RAIL_PIN / 2, VDD_Y - 0.4, RAIL_PIN / 2, TOP_EDGE)

    compensation(x_x)
    layout.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
