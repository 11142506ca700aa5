import sys

from rows import (LVTN, MIM_MARGIN, MIM_PAD, RING_CLEARANCE, SD_LEN, STRIP_GAP, TAP_W, Block, mim,
                  reach_spine, single, strap)

# UNITS
THRESHOLD_W, THRESHOLD_L = 2.8, 2.0     # each half of a threshold branch
SCALE_W, SCALE_L = 2.0, 13.0            # each half of a scale pair, lvt
MIRROR_W, MIRROR_L = 8.0, 8.0           # the core's tail unit, so no finger of another width bin
HALF_W = 4.0                            # XMnc, half a unit
SWITCH_L = 0.5
CASCODE_W, CASCODE_L = 1.0, 12.0
BOOST_UNITS = 6                         # window's scale pair units
TIMER_CAP = 17.32                       # 0.6 pF MIM
TIMER_W, TIMER_L = 0.5, 8.0
WINDOW_N_W, WINDOW_N_L = 4.0, 0.5          # the timer inverter's strong pull-down
WINDOW_P_W, WINDOW_P_L = 1.0, 4.0          # and its weak pull-up
MIM_LEFT = MIM_MARGIN + 0.6 + MIM_PAD   # capm edge to the outer edge of a pad, as mim() draws them
MIM_RIGHT = MIM_MARGIN + 1.3 + MIM_PAD

PORTS = ["vdd", "vss", "ibias", "pd", "nbias", "pbias", "pcas", "pdh", "pdl"]
LEFT_SPINES = ["vss", "vdd", "ibias", "pd", "pdl", "pdh"]
RIGHT_SPINES = ["threshold", "pbias", "nbias", "pcas", "boost_top", "window", "timer"]


def series(width, length, gate, drain, source):
    return (width, length, [drain, None, source], [gate, gate])


def strip_length(strip):
    return len(strip[2]) * SD_LEN + len(strip[3]) * strip[1]


# SCALE REFERENCE ROW
# Scale pairs and threshold branches alternate, so the three pairs and the two branches share
# the row's centre.
def reference_row():
    scale = series(SCALE_W, SCALE_L, "threshold", "pbias", "vss")
    threshold = series(THRESHOLD_W, THRESHOLD_L, "threshold", "threshold", "vss")
    return [scale, threshold, scale, threshold, scale]


def mark_lvt(block, strips, x_centre, lvt):
    """Draws lvtn over the strips flagged in lvt, for a row that row() drew without it: the
    threshold branches are regular-Vt in the same row."""
    lengths = [strip_length(strip) for strip in strips]
    total = sum(lengths) + STRIP_GAP * (len(strips) - 1)
    _, (_, diff_y0, _, diff_y1) = block.rows[-1]
    x = x_centre - total / 2
    for length, flag in zip(lengths, lvt):
        if flag:
            block.rect(LVTN, x - 0.25, diff_y0 - 0.4, x + length + 0.25, diff_y1 + 0.4)
        x += length + STRIP_GAP


# WAKE-UP WINDOW ROWS
# The six boost units are scale pair units in two lvt rows of three above the reference row; their
# switches share one strip of six gates with pbias and boost_top alternating.
def boost_row():
    unit = series(SCALE_W, SCALE_L, "threshold", "boost_top", "vss")
    return [unit, unit, unit]


def boost_switches():
    nets = ["pbias" if index % 2 == 0 else "boost_top" for index in range(BOOST_UNITS + 1)]
    return (2.0, SWITCH_L, nets, ["window"] * BOOST_UNITS)


# MIRROR ROWS
# The nbias and pbias diodes stay whole 8/8 devices. Split into two 4/8 fingers, the nbias
# diode sat in another width bin than the core's 8/8 tails, and the tails moved the span at tt
# from 22.3 to 19.0 dB.
def nbias_row():
    reference = single(MIRROR_W, MIRROR_L, "nbias", "nbias", "vss")
    copy = single(HALF_W, MIRROR_L, "nbias", "pcas", "vss")
    return [reference, copy]


def pbias_row():
    diode = single(MIRROR_W, MIRROR_L, "pbias", "pbias", "vdd")
    copy = single(MIRROR_W, MIRROR_L, "pbias", "nbias", "vdd")
    timer = single(TIMER_W, TIMER_L, "pbias", "timer", "vdd")
    return [diode, copy, timer]


# POWER-DOWN ROWS
def nmos_switch_row():
    inverters = (1.0, SWITCH_L, ["pdl", "vss", "pdh"], ["pd", "pdl"])
    clamps = (1.0, SWITCH_L, ["threshold", "vss", "nbias"], ["pdh", "pdh"])
    switch = single(2.0, SWITCH_L, "pdl", "ibias", "threshold")
    reset = single(1.0, SWITCH_L, "pdh", "timer", "vss")
    window = single(WINDOW_N_W, WINDOW_N_L, "timer", "window", "vss")
    return [inverters, switch, clamps, reset, window, boost_switches()]


def pmos_switch_row():
    inverters = (2.0, SWITCH_L, ["pdl", "vdd", "pdh"], ["pd", "pdl"])
    clamps = (1.0, SWITCH_L, ["pbias", "vdd", "pcas"], ["pdl", "pdl"])
    cascode = single(CASCODE_W, CASCODE_L, "pcas", "pcas", "vdd")
    window = single(WINDOW_P_W, WINDOW_P_L, "timer", "window", "vdd")
    return [inverters, clamps, cascode, window]


def build(path):
    bias = Block("bias")

    # NMOS REGION
    y = RING_CLEARANCE + TAP_W
    y = bias.row("nmos_switches", y, nmos_switch_row(), 0.0)
    y = bias.row("nbias", y, nbias_row(), 0.0)
    reference = reference_row()
    y = bias.row("reference", y, reference, 0.0)
    mark_lvt(bias, reference, 0.0, [strip[1] == SCALE_L for strip in reference])
    for name in ("boost_a", "boost_b"):
        y = bias.row(name, y, boost_row(), 0.0, lvt=True)
    nmos_top = y
    nmos_gaps = bias.gaps[:-1]

    # PMOS REGION
    well_bottom = nmos_top + RING_CLEARANCE + 1.5
    y = well_bottom + RING_CLEARANCE + TAP_W
    y = bias.row("pbias", y, pbias_row(), 0.0, pmos=True)
    y = bias.row("pmos_switches", y, pmos_switch_row(), 0.0, pmos=True)
    pmos_top = y
    pmos_gaps = bias.gaps[len(nmos_gaps) + 1:-1]

    # SPINES AND RINGS
    half_width = max(box[2] for _, box in bias.rows) + 1.0
    spine_x, _, _ = bias.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top, well_bottom,
                               pmos_top, nmos_gaps, pmos_gaps)

    # TIMER CAPACITOR
    # Over the NMOS rows, which use no metal above met1 inside the spines; its plates reach the
    # timer and vss spines on met3.
    y0 = RING_CLEARANCE + TAP_W
    x0 = MIM_LEFT - (MIM_LEFT + TIMER_CAP + MIM_RIGHT) / 2
    bottom_pad, top_pad = mim(bias, x0, y0, TIMER_CAP, TIMER_CAP)
    centre = y0 + TIMER_CAP / 2
    strap(bias, top_pad[0], spine_x["timer"], centre)
    reach_spine(bias, "timer", spine_x["timer"], centre)
    strap(bias, bottom_pad[2], spine_x["vss"], centre)
    reach_spine(bias, "vss", spine_x["vss"], centre)

    bias.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
