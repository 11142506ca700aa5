import sys

from rows import RING_CLEARANCE, TAP_W, Block, single

# UNITS
PAIR_FLAVOUR = "nfet_01v8_lvt"  # adds the lvtn layer over the pair rows
PAIR_W, PAIR_L = 2.0, 13.0    # each half of a series pair unit
TAIL_W, TAIL_L = 8.0, 8.0
TAIL_UNITS = 2               # per tail
FEEDBACK_W, FEEDBACK_L = 2.0, 16.0
DIODE_UNITS = 20
SINK_UNITS = 18              # per tail
COLLECTOR_W, COLLECTOR_L = 12.0, 16.0   # each finger; a unit is two fingers about a shared drain
COLLECTOR_UNITS = 4
COPY_UNITS = 4               # the whole Io1 into the feedback diode
OUTPUT_UNITS = 8             # 2 Io1 to the combiner, on pin
SINK_COPY_UNITS = 20         # Io2 to the combiner, on nin
CASCODE_W, CASCODE_L = 6.0, 1.0
FEEDBACK_ROW_UNITS = 10

PORTS = ["vdd", "vss", "vc", "vr1", "vr2", "nbias", "pcas", "io1g1", "io1g2",
         "fbo1", "fb1", "fbo2", "fb2", "t1a", "t1b", "t2a", "t2b", "pin", "nin"]
LEFT_SPINES = ["vss", "vdd", "vc", "nbias", "pcas", "vr1", "io1g1", "fb1", "fbo1",
               "t1a", "t1b", "collector_drain1", "copy_drain1", "pin"]
RIGHT_SPINES = ["vr2", "io1g2", "fb2", "fbo2", "t2a", "t2b", "collector_drain2", "copy_drain2", "nin"]


def series(gate, drain, source):
    return (PAIR_W, PAIR_L, [drain, None, source], [gate, gate])


def dummy_series(net):
    return (PAIR_W, PAIR_L, [net, net, net], [net, net])


# PAIR ARRAY
# Each squarer fills an outer and an inner row, the inner the point image of the outer with
# pairs A and B exchanged, so both pairs share the array's centre.
def pair_rows(index):
    vin, vref, io1g = "vc", f"vr{index}", f"io1g{index}"
    tail_a, tail_b = f"t{index}a", f"t{index}b"
    units = {"SA": series(vin, io1g, tail_a), "A": series(vref, "vdd", tail_a),
             "SB": series(vref, io1g, tail_b), "B": series(vin, "vdd", tail_b)}
    outer = ["B", "SA", "A", "B"]
    inner = ["A", "B", "SB", "A"]
    dummy = dummy_series("vss")
    return ([dummy] + [units[u] for u in outer] + [dummy],
            [dummy] + [units[u] for u in inner] + [dummy])


# FEEDBACK ROWS
# Every row is mirrored about the common centre, so each tail's sinks share the diode's
# centroid whatever the split; the diode rows sit in the middle of the block. Squarer 2's
# diode shares its rows with the combiner's Io2 copy, unit by unit in alternate order and the
# rows in point image, so the copy and the diode share one centroid.
def diode_rows(fb, copies):
    diode = single(FEEDBACK_W, FEEDBACK_L, fb, fb, "vss")
    if not copies:
        return [[diode] * FEEDBACK_ROW_UNITS for _ in range(DIODE_UNITS // FEEDBACK_ROW_UNITS)]
    copy = single(FEEDBACK_W, FEEDBACK_L, fb, "nin", "vss")
    first = [diode, copy] * (FEEDBACK_ROW_UNITS // 2)
    second = list(reversed(first))
    half = [first if number % 2 == 0 else second for number in range(2 * DIODE_UNITS // FEEDBACK_ROW_UNITS // 2)]
    return half + list(reversed(half))


def feedback_rows(index):
    fb, tail_a, tail_b = f"fb{index}", f"t{index}a", f"t{index}b"
    sinks = {"A": single(FEEDBACK_W, FEEDBACK_L, fb, tail_a, "vss"),
             "B": single(FEEDBACK_W, FEEDBACK_L, fb, tail_b, "vss")}
    halves = ["A" if step % 2 == 0 else "B" for step in range(SINK_UNITS)]
    centre = diode_rows(fb, copies=index == 2)
    per_half = FEEDBACK_ROW_UNITS // 2
    rows = []
    rest = halves
    while rest:
        half, rest = rest[:per_half], rest[per_half:]
        rows.append([sinks[u] for u in half + list(reversed(half))])
    middle = len(rows) // 2
    return rows[:middle] + centre + rows[middle:]


# TAIL ROW
def tail_row():
    order = ["1a", "2a", "1b", "2b"] * TAIL_UNITS
    order = order[:len(order) // 2] + list(reversed(order[:len(order) // 2]))
    return [single(TAIL_W, TAIL_L, "nbias", f"t{name}", "vss") for name in order]


# COLLECTOR AND CASCODE ROWS
# The collector and copy units of both squarers and the combiner's 2 Io1 units fill one array
# in point symmetry about its centre, so every kind shares the array's centroid. Six rows of four
# keep the array as wide as the feedback rows, whose tracks would otherwise run out to the
# spines and load fb and io1g.
PMOS_PATTERN = [[0, 4, 2, 1], [3, 4, 4, 0], [1, 2, 3, 4], [4, 3, 2, 1], [0, 4, 4, 3], [1, 2, 4, 0]]


def pmos_rows():
    kinds = [("collector", 1), ("collector", 2), ("copy", 1), ("copy", 2), ("output", 1)]
    rows, cascodes = [], []
    for pattern in PMOS_PATTERN:
        row = []
        for kind, index in (kinds[entry] for entry in pattern):
            drain = "pin" if kind == "output" else f"{kind}_drain{index}"
            row.append((COLLECTOR_W, COLLECTOR_L, ["vdd", drain, "vdd"], [f"io1g{index}"] * 2))
            if kind != "output":
                cascode_drain = f"io1g{index}" if kind == "collector" else f"fbo{index}"
                cascodes.append(single(CASCODE_W, CASCODE_L, "pcas", cascode_drain, drain))
        dummy = (COLLECTOR_W, COLLECTOR_L, ["vdd", "vdd", "vdd"], ["vdd", "vdd"])
        rows.append([dummy] + row + [dummy])
    return rows, cascodes


def check_counts():
    assert SINK_UNITS % 2 == 0 and (FEEDBACK_ROW_UNITS - DIODE_UNITS % FEEDBACK_ROW_UNITS) % 2 == 0
    assert TAIL_UNITS % 2 == 0
    assert all(sum(row.count(kind) for row in PMOS_PATTERN) == COLLECTOR_UNITS for kind in range(4))
    assert sum(row.count(4) for row in PMOS_PATTERN) == OUTPUT_UNITS
    assert SINK_COPY_UNITS == DIODE_UNITS and DIODE_UNITS % FEEDBACK_ROW_UNITS == 0


def build(path):
    check_counts()
    core = Block("core")
    lvt_pairs = PAIR_FLAVOUR.endswith("_lvt")

    # NMOS REGION
    y = RING_CLEARANCE + TAP_W
    for index in (2, 1):
        for strips in feedback_rows(index):
            y = core.row(f"feedback{index}", y, strips, 0.0)
    y = core.row("tails", y, tail_row(), 0.0)
    outer1, inner1 = pair_rows(1)
    outer2, inner2 = pair_rows(2)
    y = core.row("pairs1_low", y, outer1, 0.0, lvt=lvt_pairs)
    y = core.row("pairs2_low", y, outer2, 0.0, lvt=lvt_pairs)
    y = core.row("pairs2_high", y, inner2, 0.0, lvt=lvt_pairs)
    y = core.row("pairs1_high", y, inner1, 0.0, lvt=lvt_pairs)
    nmos_top = y
    nmos_gaps = core.gaps[:-1]

    # PMOS REGION
    collectors, cascodes = pmos_rows()
    well_bottom = nmos_top + RING_CLEARANCE + 1.5
    y = well_bottom + RING_CLEARANCE + TAP_W
    y = core.row("cascodes", y, cascodes, 0.0, pmos=True)
    for number, row in enumerate(collectors):
        y = core.row(f"collectors{number}", y, row, 0.0, pmos=True, lvt=True)
    pmos_top = y
    pmos_gaps = core.gaps[len(nmos_gaps) + 1:-1]

    # SPINES
    half_width = max(box[2] for _, box in core.rows) + 1.0
    core.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top, well_bottom, pmos_top,
               nmos_gaps, pmos_gaps)

    core.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
