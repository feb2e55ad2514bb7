# ------------------------------------------------------------------------------
# tusmi_clamp.py    Drawn TUSMI gate-line clamp
# ------------------------------------------------------------------------------
import sys

from draw import fingers, hwire, mcon, middle, pin, poly_contact, rect, start, tap, text, tie, via, via2, vwire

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
# Floorplan (um, origin at the p-tap's lower left corner)
# ------------------------------------------------------------------------------
SD             = 0.5                             # contact column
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
    text("li1", "kp", (lower[1][0] + lower[1][2]) / 2, upper_y - PULLUP_GAP / 2)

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
    layout, _ = start("tusmi_clamp")
    inverter_drain, k_end, g_end = nfets()
    k_band, x_end = pullup()

    # k: pull-up, inverter and XKC's gate
    k_x = (k_band[0] + k_band[2]) / 2
    mcon(k_x, PULLUP_Y + PULLUP_W / 2)
    mcon(k_x, NFET_Y + INVERTER_W / 2)
    vwire("met1", k_x, NFET_Y + INVERTER_W / 2, PULLUP_Y + PULLUP_W / 2)
    hwire("met1", k_x, k_end[0], K_Y)
    vwire("met1", k_end[0], k_end[1], K_Y)
    text("met1", "k", k_x, K_Y)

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
