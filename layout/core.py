import sys

import gdstk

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
CASCODE_W, CASCODE_L = 6.0, 1.0
FEEDBACK_ROW_UNITS = 10

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, LVTN, NPC, MET2_LABEL = (93, 44), (94, 20), (125, 44), (95, 20), (69, 5)

# RULES AND PITCHES
GRID = 0.005
CUT = 0.17                   # licon and mcon
VIA_CUT = 0.15
TRACK_W = 0.32               # holds mcon and via with their two-sided enclosures
TRACK_PITCH = 0.6
SPINE_W = 0.32
SPINE_PITCH = 0.8
SD_LEN = 0.5
STRIP_GAP = 0.6
ROW_GAP = 1.2                # room for a tap strip between rows
TAP_W = 0.41
RING_CLEARANCE = 1.5

PORTS = ["vdd", "vss", "vc", "vr1", "vr2", "nbias", "pcas", "io1g1", "io1g2",
         "fbo1", "fb1", "fbo2", "fb2", "t1a", "t1b", "t2a", "t2b"]
LEFT_SPINES = ["vss", "vdd", "vc", "nbias", "pcas", "vr1", "io1g1", "fb1", "fbo1",
               "t1a", "t1b", "collector_drain1", "copy_drain1"]
RIGHT_SPINES = ["vr2", "io1g2", "fb2", "fbo2", "t2a", "t2b", "collector_drain2", "copy_drain2"]


def snap(value):
    return round(value / GRID) * GRID


class Core:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("core")
        self.tracks = []     # (net, y, x_min, x_max)
        self.rows = []       # (name, diffusion bounding box)
        self.gaps = []       # centres of the gaps between rows

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # ROW OF STRIPS
    # A strip is (width, length, [source/drain nets], [gate nets]); a None source/drain is an
    # uncontacted node between series gates.
    def row(self, name, y_base, strips, x_centre, pmos=False, lvt=False):
        bottom_nets = list(dict.fromkeys(net for strip in strips for net in strip[2] if net))
        top_nets = list(dict.fromkeys(net for strip in strips for net in strip[3]))
        bottom_y = {net: y_base + 0.3 + index * TRACK_PITCH for index, net in enumerate(bottom_nets)}
        diff_y0 = y_base + 0.3 + len(bottom_nets) * TRACK_PITCH + 0.3
        width = max(strip[0] for strip in strips)
        diff_y1 = diff_y0 + width
        top_y = {net: diff_y1 + 0.6 + index * TRACK_PITCH for index, net in enumerate(top_nets)}
        row_top = diff_y1 + 0.6 + (len(top_nets) - 1) * TRACK_PITCH + 0.3

        lengths = [len(s[2]) * SD_LEN + len(s[3]) * s[1] for s in strips]
        total = sum(lengths) + STRIP_GAP * (len(strips) - 1)
        x = x_centre - total / 2
        sd_xs = {net: [] for net in bottom_nets}
        gate_xs = {net: [] for net in top_nets}

        for (strip_w, gate_l, sd_nets, gate_nets), length in zip(strips, lengths):
            y0 = diff_y0 + (width - strip_w) / 2
            y1 = y0 + strip_w
            self.rect(DIFF, x, y0, x + length, y1)
            cursor = x
            for index, net in enumerate(sd_nets):
                if net:
                    centre = cursor + SD_LEN / 2
                    self.sd_contact(centre, y0, y1, bottom_y[net])
                    self.square(MCON, centre, bottom_y[net], CUT)
                    sd_xs[net].append(centre)
                cursor += SD_LEN
                if index < len(gate_nets):
                    gate = gate_nets[index]
                    self.rect(POLY, cursor, y0 - 0.2, cursor + gate_l, top_y[gate] + 0.165)
                    self.gate_contact(cursor + gate_l / 2, top_y[gate])
                    gate_xs[gate].append(cursor + gate_l / 2)
                    cursor += gate_l
            x += length + STRIP_GAP

        x0, x1 = x_centre - total / 2, x_centre + total / 2
        self.rect(PSDM if pmos else NSDM, x0 - 0.2, diff_y0 - 0.2, x1 + 0.2, diff_y1 + 0.2)
        if lvt:
            self.rect(LVTN, x0 - 0.25, diff_y0 - 0.4, x1 + 0.25, diff_y1 + 0.4)
        self.rect(NPC, x0, diff_y1 + 0.35, x1, row_top)
        for net, xs in sd_xs.items():
            self.tracks.append((net, bottom_y[net], min(xs), max(xs)))
        for net, xs in gate_xs.items():
            self.tracks.append((net, top_y[net], min(xs), max(xs)))
        self.rows.append((name, (x0, diff_y0, x1, diff_y1)))
        self.gaps.append(row_top + ROW_GAP / 2)
        return row_top + ROW_GAP

    def sd_contact(self, x, y0, y1, track_y):
        count = int((y1 - y0 - 0.2 - CUT) / 0.34 + 1e-9) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square(LICON, x, first + index * 0.34, CUT)
        top = first + (count - 1) * 0.34 + CUT / 2 + 0.08
        self.rect(LI, x - 0.165, track_y - 0.165, x + 0.165, top)

    def gate_contact(self, x, track_y):
        self.square(LICON, x, track_y, CUT)
        self.square(LI, x, track_y, 0.33)
        self.square(MCON, x, track_y, CUT)

    # TRACKS AND SPINES
    def wire(self, spine_x):
        for net, y, x_min, x_max in self.tracks:
            x = spine_x[net]
            self.rect(MET1, min(x_min, x) - 0.3, y - TRACK_W / 2, max(x_max, x) + 0.3, y + TRACK_W / 2)
            self.square(VIA, x, y, VIA_CUT)
        for net, x in spine_x.items():
            ys = [y for name, y, _, _ in self.tracks if name == net]
            if not ys:
                continue
            low, high = min(ys) - 0.3, max(ys) + 0.3
            if high - low < 1.0:
                high = low + 1.0
            self.rect(MET2, x - SPINE_W / 2, low, x + SPINE_W / 2, high)
            if net in PORTS:
                self.cell.add(gdstk.Label(net, (x, snap((low + high) / 2)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # TAP RINGS AND STRIPS
    # Every gap between rows holds a tap strip joined to the ring, which keeps all diffusion
    # within the 15 um latch-up distance of a tap across the wide rows.
    def tap_strip(self, x0, x1, y, implant):
        self.rect(TAP, x0, y - TAP_W / 2, x1, y + TAP_W / 2)
        self.rect(implant, x0, y - TAP_W / 2 - 0.2, x1, y + TAP_W / 2 + 0.2)
        self.rect(LI, x0 + 0.3, y - 0.165, x1 - 0.3, y + 0.165)
        for index in range(int((x1 - x0 - 1.0) / 0.5)):
            self.square(LICON, x0 + 0.5 + index * 0.5, y, CUT)

    def ring(self, net, x0, y0, x1, y1, implant, strap_y):
        for box in ((x0, y0, x1, y0 + TAP_W), (x0, y1 - TAP_W, x1, y1),
                    (x0, y0, x0 + TAP_W, y1), (x1 - TAP_W, y0, x1, y1)):
            self.rect(TAP, *box)
            self.rect(implant, box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
        strap = y0 + TAP_W / 2 if strap_y == "bottom" else y1 - TAP_W / 2
        self.rect(LI, x0 + 0.3, strap - 0.165, x1 - 0.3, strap + 0.165)
        self.rect(MET1, x0 + 0.3, strap - TRACK_W / 2, x1 - 0.3, strap + TRACK_W / 2)
        count = int((x1 - x0 - 1.0) / 0.5)
        for index in range(count):
            self.square(LICON, x0 + 0.5 + index * 0.5, strap, CUT)
            self.square(MCON, x0 + 0.5 + index * 0.5, strap, CUT)
        self.tracks.append((net, strap, x0 + 0.5, x1 - 0.5))


def series(gate, drain, source):
    return (PAIR_W, PAIR_L, [drain, None, source], [gate, gate])


def dummy_series(net):
    return (PAIR_W, PAIR_L, [net, net, net], [net, net])


def single(width, length, gate, drain, source):
    return (width, length, [drain, source], [gate])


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
# centroid whatever the split; the diode rows sit in the middle of the block.
def feedback_rows(index):
    fb, tail_a, tail_b = f"fb{index}", f"t{index}a", f"t{index}b"
    diode = single(FEEDBACK_W, FEEDBACK_L, fb, fb, "vss")
    sinks = {"A": single(FEEDBACK_W, FEEDBACK_L, fb, tail_a, "vss"),
             "B": single(FEEDBACK_W, FEEDBACK_L, fb, tail_b, "vss")}
    halves = ["A" if step % 2 == 0 else "B" for step in range(SINK_UNITS)]
    full_rows, remainder = divmod(DIODE_UNITS, FEEDBACK_ROW_UNITS)
    diode_rows = [[diode] * FEEDBACK_ROW_UNITS for _ in range(full_rows)]
    rest = halves
    if remainder:
        sides = (FEEDBACK_ROW_UNITS - remainder) // 2
        diode_half, rest = halves[:sides], halves[sides:]
        diode_rows.append([sinks[u] for u in diode_half] + [diode] * remainder + [sinks[u] for u in reversed(diode_half)])
    per_half = FEEDBACK_ROW_UNITS // 2
    rows = []
    while rest:
        half, rest = rest[:per_half], rest[per_half:]
        rows.append([sinks[u] for u in half + list(reversed(half))])
    middle = len(rows) // 2
    return rows[:middle] + diode_rows + rows[middle:]


# TAIL ROW
def tail_row():
    order = ["1a", "2a", "1b", "2b"] * TAIL_UNITS
    order = order[:len(order) // 2] + list(reversed(order[:len(order) // 2]))
    return [single(TAIL_W, TAIL_L, "nbias", f"t{name}", "vss") for name in order]


# COLLECTOR AND CASCODE ROWS
# The collector and copy units of both squarers fill a square array in which every kind of
# unit meets each row and each column once, so all four share the array's centre.
PMOS_PATTERN = [[0, 1, 2, 3], [3, 2, 1, 0], [1, 0, 3, 2], [2, 3, 0, 1]]


def pmos_rows():
    kinds = [("collector", 1), ("collector", 2), ("copy", 1), ("copy", 2)]
    rows, cascodes = [], []
    for pattern in PMOS_PATTERN:
        row = []
        for kind, index in (kinds[entry] for entry in pattern):
            drain = f"{kind}_drain{index}"
            cascode_drain = f"io1g{index}" if kind == "collector" else f"fbo{index}"
            row.append((COLLECTOR_W, COLLECTOR_L, ["vdd", drain, "vdd"], [f"io1g{index}"] * 2))
            cascodes.append(single(CASCODE_W, CASCODE_L, "pcas", cascode_drain, drain))
        dummy = (COLLECTOR_W, COLLECTOR_L, ["vdd", "vdd", "vdd"], ["vdd", "vdd"])
        rows.append([dummy] + row + [dummy])
    return rows, cascodes


def check_counts():
    assert SINK_UNITS % 2 == 0 and (FEEDBACK_ROW_UNITS - DIODE_UNITS % FEEDBACK_ROW_UNITS) % 2 == 0
    assert COLLECTOR_UNITS == COPY_UNITS == len(PMOS_PATTERN) and TAIL_UNITS % 2 == 0


def build(path):
    check_counts()
    core = Core()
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
    spine_x = {net: -half_width - index * SPINE_PITCH for index, net in enumerate(LEFT_SPINES)}
    spine_x |= {net: half_width + index * SPINE_PITCH for index, net in enumerate(RIGHT_SPINES)}
    ring_left = min(spine_x.values()) - RING_CLEARANCE - TAP_W
    ring_right = max(spine_x.values()) + RING_CLEARANCE + TAP_W

    core.ring("vss", ring_left, 0.0, ring_right, nmos_top + RING_CLEARANCE, PSDM, "bottom")
    core.ring("vdd", ring_left, well_bottom, ring_right, pmos_top + RING_CLEARANCE, NSDM, "top")
    for y in nmos_gaps:
        core.tap_strip(ring_left, ring_right, y, PSDM)
    for y in pmos_gaps:
        core.tap_strip(ring_left, ring_right, y, NSDM)
    core.rect(NWELL, ring_left - 0.4, well_bottom - 0.4, ring_right + 0.4, pmos_top + RING_CLEARANCE + 0.4)
    core.wire(spine_x)

    core.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
