# ------------------------------------------------------------------------------
# tusmi_filter.py    Drawn TUSMI gate-line filter
# ------------------------------------------------------------------------------
import sys

from draw import HEAD, bar_0p35, hwire, mim_tile, pin, rect, start, tap, via, via2, via3, vwire

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
RF_L           = 5350.0                          # body of Rf, 5 x 1070
BARS           = 30                              # straight bars in series, even
BAR            = round(RF_L / BARS / 0.005) * 0.005   # on the grid, 0.05 um long over all
MIM_W          = 58.7                            # Cf tile, the schematic's w along x
MIM_L          = 58.7                            # and its l along y
MIM_ROWS       = 3
MIM_COLUMNS    = 3

# ------------------------------------------------------------------------------
# Floorplan (um, origin at the cell's lower left corner)
# ------------------------------------------------------------------------------
BAR_PITCH      = 1.0
BAR_X          = 0.635                           # first bar, y's end
TAP_Y          = 0.8                             # substrate strip under the bars
RES_Y          = 3.0                             # bottom of the bars' poly
RES_TOP        = RES_Y + BAR + 2 * HEAD
HEAD_VIA_Y     = RES_TOP + 0.6                   # y and g leave the bars here
PIN_TOP        = RES_TOP + 2.0

MIM_GAP        = 1.0
SPINE_X        = BAR_X + (BARS - 1) * BAR_PITCH + 2.0   # met4 joining the top plates
CAP_X          = SPINE_X + 2.0
CAP_Y          = RES_Y + round((BAR + 2 * HEAD - MIM_ROWS * MIM_L - (MIM_ROWS - 1) * MIM_GAP) / 0.01) * 0.005
CAP_RIGHT      = CAP_X + MIM_COLUMNS * MIM_W + (MIM_COLUMNS - 1) * MIM_GAP
CAP_TOP        = CAP_Y + MIM_ROWS * MIM_L + (MIM_ROWS - 1) * MIM_GAP
VSS_BAND       = 3.0                             # met3 along the bottom edge

# ------------------------------------------------------------------------------
# Rf
# ------------------------------------------------------------------------------
def bar_x(i):
    return BAR_X + i * BAR_PITCH


def resistor_bar(x):
    return bar_0p35(x, RES_Y, BAR)


def resistor():
    """Bars in series from y at the first bar's upper head to g at the last
    bar's, joined alternately at the lower and upper heads."""
    heads = [resistor_bar(bar_x(i)) for i in range(BARS)]
    for i in range(BARS - 1):
        end = 0 if i % 2 == 0 else 1
        first, second = heads[i][end], heads[i + 1][end]
        rect("met1", first[0], first[1], second[2], first[3])

    left, right = bar_x(0), bar_x(BARS - 1)
    rect("psdm", left - 0.285, RES_Y - 0.11, right + 0.285, RES_TOP + 0.11)
    rect("rpm", left - 0.635, RES_Y - 0.2, right + 0.635, RES_TOP + 0.2)

    # both ends up to met2
    for x in (left, right):
        rect("met1", x - 0.125, RES_TOP - 0.5, x + 0.125, HEAD_VIA_Y)
        via(x, HEAD_VIA_Y)

    # substrate tap for the bars' body terminal, on vss
    tap(left - 0.3, TAP_Y, right + 0.3, TAP_Y + 0.6)
    for i in range(0, BARS, 4):
        via(bar_x(i), TAP_Y + 0.3)
        via2(bar_x(i), TAP_Y + 0.3)
    return left, right


# ------------------------------------------------------------------------------
# Cf
# ------------------------------------------------------------------------------
def capacitor():
    """Tiles on one vss plate of met3, their top plates joined by a met4 bar
    along each row and a spine left of the tiles."""
    bars = []
    for row in range(MIM_ROWS):
        y = CAP_Y + row * (MIM_L + MIM_GAP)
        bar_y = y + MIM_L - 1.25
        for column in range(MIM_COLUMNS):
            mim_tile(CAP_X + column * (MIM_W + MIM_GAP), y, MIM_W, MIM_L, bar_y)
        hwire("met4", SPINE_X, CAP_RIGHT - 1.2, bar_y, 0.5)
        bars.append(bar_y)

    rect("met3", CAP_X - 0.5, 0.0, CAP_RIGHT + 0.5, CAP_TOP + 0.5)
    vwire("met4", SPINE_X, min(bars), HEAD_VIA_Y, 0.5)
    via3(SPINE_X, HEAD_VIA_Y)
    via2(SPINE_X, HEAD_VIA_Y)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
def filter_cell(path):
    layout, _ = start("tusmi_filter")
    left, right = resistor()
    capacitor()

    # g from the last bar to the spine, y from the first bar
    hwire("met2", right, SPINE_X, HEAD_VIA_Y, 0.5)
    pin("met2", "y", left - 0.5, HEAD_VIA_Y - 0.17, left + 0.5, PIN_TOP)
    pin("met2", "g", SPINE_X - 0.5, HEAD_VIA_Y - 0.25, SPINE_X + 0.5, PIN_TOP)

    # vss band along the bottom edge, under the tap's vias
    rect("met3", left - 0.5, 0.0, CAP_X, VSS_BAND)
    pin("met3", "vss", CAP_X, 0.0, CAP_X + 4.0, 1.0)
    layout.write(path)


if __name__ == "__main__":
    filter_cell(sys.argv[1])
