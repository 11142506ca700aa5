import sys

from rows import LVTN, RING_CLEARANCE, SD_LEN, STRIP_GAP, TAP_W, Block, series, single

# UNITS
THRESHOLD_W, THRESHOLD_L = 2.8, 2.0     # each half of a threshold branch
SCALE_W, SCALE_L = 2.0, 13.0            # each half of a scale pair, lvt
MIRROR_W, MIRROR_L = 8.0, 8.0           # the core's tail unit, so no finger of another width bin
HALF_W = 4.0                            # XMnc, half a unit
SWITCH_L = 0.5
CASCODE_W, CASCODE_L = 1.0, 12.0

PORTS = ["vdd", "vss", "ibias", "pd", "nbias", "pbias", "pcas", "pdh", "pdl", "threshold"]
LEFT_SPINES = ["vss", "vdd", "ibias", "pd", "pdl", "pdh"]
RIGHT_SPINES = ["threshold", "pbias", "nbias", "pcas"]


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
    return [diode, copy]


# POWER-DOWN ROWS
def nmos_switch_row():
    inverters = (1.0, SWITCH_L, ["pdl", "vss", "pdh"], ["pd", "pdl"])
    clamps = (1.0, SWITCH_L, ["threshold", "vss", "nbias"], ["pdh", "pdh"])
    switch = single(2.0, SWITCH_L, "pdl", "ibias", "threshold")
    return [inverters, switch, clamps]


def pmos_switch_row():
    inverters = (2.0, SWITCH_L, ["pdl", "vdd", "pdh"], ["pd", "pdl"])
    clamps = (1.0, SWITCH_L, ["pbias", "vdd", "pcas"], ["pdl", "pdl"])
    cascode = single(CASCODE_W, CASCODE_L, "pcas", "pcas", "vdd")
    return [inverters, clamps, cascode]


def build(path):
    bias = Block("bias")

    # NMOS REGION
    y = RING_CLEARANCE + TAP_W
    y = bias.row("nmos_switches", y, nmos_switch_row(), 0.0)
    y = bias.row("nbias", y, nbias_row(), 0.0)
    reference = reference_row()
    y = bias.row("reference", y, reference, 0.0)
    mark_lvt(bias, reference, 0.0, [strip[1] == SCALE_L for strip in reference])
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
    bias.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top, well_bottom, pmos_top,
               nmos_gaps, pmos_gaps)

    bias.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
