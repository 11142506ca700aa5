import sys

from rows import (MIM_LEFT, MIM_RIGHT, NSDM, NWELL, RING_CLEARANCE, ROW_GAP, TAP_W, Block, mim,
                  reach_spine, single, strap)

# UNITS
PCAS_W, PCAS_L, PCAS_UNITS = 6.0, 1.0, 8
NCAS_W, NCAS_L, NCAS_UNITS = 1.0, 1.0, 16
STACK_W, STACK_L, STACK_UNITS = 5.0, 8.0, 4   # series feedback-diode units
MIRROR_W, MIRROR_L = 2.0, 8.0
RELEASE_W, RELEASE_L = 2.0, 8.0
DETECT_W, DETECT_L = 2.0, 12.0
CLAMP_W, CLAMP_L = 1.0, 0.5
OUTPUT_W, OUTPUT_L, OUTPUT_FINGERS = 3.0, 1.0, 4
OUTPUT_CLEARANCE = 0.6                       # diffusion to its own ring
SUM_CAP = 15.81
RAMP_CAP = 22.36
CAP_GAP = 3.0
WELL_GAP = 1.5                               # between the output well and the vdd well

PORTS = ["vdd", "vss", "io1g1", "fb2", "pin", "nin", "iout", "nbias", "pcas", "pdh", "pdl"]
LEFT_SPINES = ["vss", "vdd", "fb2", "nrep", "nbias", "pdh", "pdl", "io1g1"]
RIGHT_SPINES = ["sum", "out_gate", "iout", "pin", "nin", "ncas", "pcas", "ptrk"]


def fingers(width, length, gate, outer, inner, count):
    """One strip of count gates whose source/drain alternate outer, inner, ..., outer."""
    nets = [outer if index % 2 == 0 else inner for index in range(count + 1)]
    return (width, length, nets, [gate] * count)


def stack(gate, top, bottom):
    return (STACK_W, STACK_L, [top] + [None] * (STACK_UNITS - 1) + [bottom], [gate] * STACK_UNITS)


# NMOS ROWS
def nmos_rows():
    cascodes = [fingers(NCAS_W, NCAS_L, "ncas", "nin", "sum", NCAS_UNITS),
                single(NCAS_W, NCAS_L, "ncas", "ncas", "nrep")]
    sense = [stack("fb2", "ptrk", "vss")]
    replica = [stack("nrep", "nrep", "vss")]
    release = [(RELEASE_W, RELEASE_L, ["out_gate", "vss", "out_gate"], ["nbias", "nbias"]),
               (CLAMP_W, CLAMP_L, ["fb2", "vss", "ncas"], ["pdh", "pdh"])]
    return [("cascodes_n", cascodes, True), ("stack_sense", sense, False),
            ("stack_replica", replica, False), ("release", release, False)]


# PMOS ROWS
def pmos_rows():
    cascodes = [fingers(PCAS_W, PCAS_L, "pcas", "pin", "sum", PCAS_UNITS),
                (MIRROR_W, MIRROR_L, ["ptrk", "vdd", "ncas"], ["ptrk", "ptrk"]),
                (CLAMP_W, CLAMP_L, ["pcas", "vdd", "ptrk"], ["pdl", "pdl"]),
                single(CLAMP_W, CLAMP_L, "pdl", "out_gate", "vdd")]
    detector = [single(DETECT_W, DETECT_L, "io1g1", "out_gate", "vdd")]
    return [("cascodes_p", cascodes, False), ("detector", detector, True)]


def build(path):
    combiner = Block("combiner")

    # NMOS REGION
    y = RING_CLEARANCE + TAP_W
    for name, strips, lvt in nmos_rows():
        y = combiner.row(name, y, strips, 0.0, lvt=lvt)
    nmos_top = y
    nmos_gaps = combiner.gaps[:-1]

    # OUTPUT WELL
    # XMo sits in an n-well of its own whose ring ties it to sum.
    output = fingers(OUTPUT_W, OUTPUT_L, "out_gate", "sum", "iout", OUTPUT_FINGERS)
    output_length = (OUTPUT_FINGERS + 1) * 0.5 + OUTPUT_FINGERS * OUTPUT_L
    output_bottom = nmos_top + RING_CLEARANCE + 1.5
    y = combiner.row("output", output_bottom + TAP_W + OUTPUT_CLEARANCE, [output], 0.0, pmos=True)
    output_top = y - ROW_GAP + OUTPUT_CLEARANCE
    output_half = output_length / 2 + OUTPUT_CLEARANCE + TAP_W
    combiner.ring("sum", -output_half, output_bottom, output_half, output_top, NSDM, "bottom")
    combiner.rect(NWELL, -output_half - 0.4, output_bottom - 0.4, output_half + 0.4, output_top + 0.4)

    # PMOS REGION
    well_bottom = output_top + 0.4 + WELL_GAP + 0.4
    y = well_bottom + RING_CLEARANCE + TAP_W
    first_pmos = len(combiner.gaps)
    for name, strips, lvt in pmos_rows():
        y = combiner.row(name, y, strips, 0.0, pmos=True, lvt=lvt)
    pmos_top = y
    pmos_gaps = combiner.gaps[first_pmos:-1]

    # SPINES AND RINGS
    half_width = max(box[2] for _, box in combiner.rows) + 1.0
    spine_x, _, _ = combiner.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top, well_bottom,
                                   pmos_top, nmos_gaps, pmos_gaps)

    # CAPACITORS
    # Both sit over the rows, which use no metal above met1 inside the spines; their met2 pads
    # stay clear of the spines.
    ramp_y = 2.0
    sum_y = ramp_y + RAMP_CAP + CAP_GAP
    for net, y0, size in (("out_gate", ramp_y, RAMP_CAP), ("sum", sum_y, SUM_CAP)):
        x0 = MIM_LEFT - (MIM_LEFT + size + MIM_RIGHT) / 2
        bottom_pad, top_pad = mim(combiner, x0, y0, size, size)
        centre = y0 + size / 2
        strap(combiner, top_pad[0], spine_x[net], centre)
        reach_spine(combiner, net, spine_x[net], centre)
        strap(combiner, bottom_pad[2], spine_x["vss"], centre)
        reach_spine(combiner, "vss", spine_x["vss"], centre)

    combiner.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
