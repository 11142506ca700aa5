import gdstk

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
MET2_LABEL = (69, 5)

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
TAP_GAP = 0.33               # diffusion to a well tap beside it, implants abutting
TAP_EXTENT = TAP_GAP + TAP_W


def snap(value):
    return round(value / GRID) * GRID


def segment(strips, lvt=False, tap=False, gap=STRIP_GAP):
    return {"strips": strips, "lvt": lvt, "tap": tap, "gap": gap}


def single(width, length, gate, drain, source):
    """A strip of one device."""
    return (width, length, [drain, source], [gate])


def series(width, length, gate, drain, source):
    """A strip of two gates in series, their shared node uncontacted."""
    return (width, length, [drain, None, source], [gate, gate])


class Block:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)
        self.tracks = []     # (net, y, x_min, x_max)
        self.rows = []       # (name, diffusion bounding box)
        self.gaps = []       # centres of the gaps between rows

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # ROW OF STRIPS
    # A strip is (width, length, [source/drain nets], [gate nets]); a None source/drain is an
    # uncontacted node between series gates. Source/drain tracks run below the diffusion and
    # gate tracks above it, one met1 track a net, across the whole row.
    def row(self, name, y_base, strips, x_centre, pmos=False, lvt=False):
        top, boxes = self.segmented_row(y_base, [segment(strips, lvt)], x_centre, pmos)
        self.rows.append((name, boxes[0]))
        self.gaps.append(top - ROW_GAP / 2)
        return top

    # SEGMENTED ROW
    # A row with breaks: each segment has its own implant, optional lvtn and an optional
    # well tap after its last strip, tied by li to that strip's last source/drain. The tracks
    # still run the whole row, across the wells between segments.
    def segmented_row(self, y_base, segments, x_centre=0.0, pmos=False):
        strips = [strip for seg in segments for strip in seg["strips"]]
        bottom_nets = list(dict.fromkeys(net for strip in strips for net in strip[2] if net))
        top_nets = list(dict.fromkeys(net for strip in strips for net in strip[3]))
        bottom_y = {net: y_base + 0.3 + index * TRACK_PITCH for index, net in enumerate(bottom_nets)}
        diff_y0 = y_base + 0.3 + len(bottom_nets) * TRACK_PITCH + 0.3
        width = max(strip[0] for strip in strips)
        diff_y1 = diff_y0 + width
        top_y = {net: diff_y1 + 0.6 + index * TRACK_PITCH for index, net in enumerate(top_nets)}
        row_top = diff_y1 + 0.6 + (len(top_nets) - 1) * TRACK_PITCH + 0.3

        def strip_length(strip):
            return len(strip[2]) * SD_LEN + len(strip[3]) * strip[1]

        def segment_length(seg):
            length = sum(strip_length(s) for s in seg["strips"]) + STRIP_GAP * (len(seg["strips"]) - 1)
            return length + (TAP_EXTENT if seg["tap"] else 0.0)

        total = sum(segment_length(seg) for seg in segments) + sum(seg["gap"] for seg in segments[1:])
        x = x_centre - total / 2
        sd_xs = {net: [] for net in bottom_nets}
        gate_xs = {net: [] for net in top_nets}
        boxes = []
        for number, seg in enumerate(segments):
            if number:
                x += seg["gap"]
            seg_x0 = x
            for strip_w, gate_l, sd_nets, gate_nets in seg["strips"]:
                y0 = diff_y0 + (width - strip_w) / 2
                y1 = y0 + strip_w
                length = len(sd_nets) * SD_LEN + len(gate_nets) * gate_l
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
            seg_x1 = x - STRIP_GAP
            self.rect(PSDM if pmos else NSDM, seg_x0 - 0.2, diff_y0 - 0.2, seg_x1 + 0.2, diff_y1 + 0.2)
            if seg["lvt"]:
                self.rect(LVTN, seg_x0 - 0.25, diff_y0 - 0.4, seg_x1 + 0.25, diff_y1 + 0.4)
            self.rect(NPC, seg_x0, diff_y1 + 0.35, seg_x1, row_top)
            x = seg_x1
            if seg["tap"]:
                self.well_tap(seg_x1, y0, y1, NSDM if pmos else PSDM)
                x += TAP_EXTENT
            boxes.append((seg_x0, diff_y0, x, diff_y1))

        for net, xs in sd_xs.items():
            self.tracks.append((net, bottom_y[net], min(xs), max(xs)))
        for net, xs in gate_xs.items():
            self.tracks.append((net, top_y[net], min(xs), max(xs)))
        return row_top + ROW_GAP, boxes

    def well_tap(self, diff_x1, y0, y1, implant):
        x0 = diff_x1 + TAP_GAP
        centre = x0 + TAP_W / 2
        self.rect(TAP, x0, y0, x0 + TAP_W, y1)
        self.rect(implant, diff_x1 + 0.2, y0 - 0.2, x0 + TAP_W + 0.2, y1 + 0.2)
        count = int((y1 - y0 - 0.2 - CUT) / 0.34 + 1e-9) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.square(LICON, centre, first + index * 0.34, CUT)
        self.rect(LI, centre - 0.165, first - 0.165, centre + 0.165, first + (count - 1) * 0.34 + 0.165)
        middle = (y0 + y1) / 2
        self.rect(LI, diff_x1 - SD_LEN / 2, middle - 0.165, centre, middle + 0.165)

    def gap_taps(self, y, x0, x1, keep_out):
        """A substrate tap strip across a row gap, broken around the wells it would cross."""
        pieces = [(x0, x1)]
        for box in keep_out:
            if box[1] - 0.6 < y < box[3] + 0.6:
                pieces = [piece for start, end in pieces
                          for piece in ((start, min(end, box[0] - 0.6)), (max(start, box[2] + 0.6), end))
                          if piece[1] - piece[0] > 2.0]
        for start, end in pieces:
            self.tap_strip(start, end, y, PSDM)
            self.rect(PSDM, start - 0.2, y - TAP_W / 2 - 0.2, end + 0.2, y + TAP_W / 2 + 0.2)

    def tied_strip(self, net, x0, x1, y, implant):
        """A tap strip with met1 over its contacts, wired to its net's spine."""
        self.tap_strip(x0, x1, y, implant)
        self.rect(implant, x0 - 0.2, y - TAP_W / 2 - 0.2, x1 + 0.2, y + TAP_W / 2 + 0.2)
        count = int((x1 - x0 - 1.0) / 0.5)
        for index in range(count):
            self.square(MCON, x0 + 0.5 + index * 0.5, y, CUT)
        self.tracks.append((net, y, x0 + 0.5, x1 - 0.5))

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
    # Each track runs on met1 to its net's met2 spine, which carries the port label.
    def wire(self, spine_x, ports):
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
            if net in ports:
                self.cell.add(gdstk.Label(net, (x, snap((low + high) / 2)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # SPINES AND RINGS
    # Spines stand at a pitch outside half_width on both sides, a vss ring encloses the NMOS
    # region and a vdd ring in one n-well the PMOS region, with tap strips in the row gaps.
    def frame(self, half_width, left_spines, right_spines, ports, nmos_top, well_bottom, pmos_top,
              nmos_gaps=(), pmos_gaps=()):
        spine_x = {net: -half_width - index * SPINE_PITCH for index, net in enumerate(left_spines)}
        spine_x |= {net: half_width + index * SPINE_PITCH for index, net in enumerate(right_spines)}
        ring_left = min(spine_x.values()) - RING_CLEARANCE - TAP_W
        ring_right = max(spine_x.values()) + RING_CLEARANCE + TAP_W
        self.ring("vss", ring_left, 0.0, ring_right, nmos_top + RING_CLEARANCE, PSDM, "bottom")
        self.ring("vdd", ring_left, well_bottom, ring_right, pmos_top + RING_CLEARANCE, NSDM, "top")
        for y in nmos_gaps:
            self.tap_strip(ring_left, ring_right, y, PSDM)
        for y in pmos_gaps:
            self.tap_strip(ring_left, ring_right, y, NSDM)
        self.rect(NWELL, ring_left - 0.4, well_bottom - 0.4, ring_right + 0.4, pmos_top + RING_CLEARANCE + 0.4)
        self.wire(spine_x, ports)
        return spine_x, ring_left, ring_right

    # TAP RINGS AND STRIPS
    # A tap strip in a gap between rows, joined to the ring, keeps all diffusion within the
    # 15 um latch-up distance of a tap across wide rows.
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


# MIM CAPACITOR
# sky130_fd_pr__cap_mim_m3_1: capm over a met3 bottom plate, its top plate taken up by via3 to
# met4. Both plates come down to met2 pads, the bottom plate's on the left and the top plate's
# on the right, so the block wires them on its own met2 spines.
def via_array(block, layer, x0, y0, x1, y1, size=0.2, pitch=0.4):
    """Cuts of one size on a pitch, centred in the box."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    first_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    first_y = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            block.square(layer, first_x + column * pitch, first_y + row * pitch, size)


MIM_PAD = 1.2                # width of each plate's pad column
MIM_MARGIN = 0.5             # met3 beyond capm, capm beyond its via3 field
MIM_LEFT = MIM_MARGIN + 0.6 + MIM_PAD    # capm edge to the outer edge of the bottom plate's pad
MIM_RIGHT = MIM_MARGIN + 1.3 + MIM_PAD   # and of the top plate's pad


def mim(block, x0, y0, width, length):
    """Draws a MIM capacitor whose capm is width by length from (x0, y0); returns the met2 pads
    of the bottom and the top plate as boxes (x0, y0, x1, y1), each MIM_PAD wide and as tall
    as the capacitor."""
    x1, y1 = x0 + width, y0 + length
    block.rect(CAPM, x0, y0, x1, y1)
    # bottom plate with its pad on the left
    bottom_pad = (x0 - MIM_MARGIN - 0.6 - MIM_PAD, y0, x0 - MIM_MARGIN - 0.6, y1)
    block.rect(MET3, bottom_pad[0], y0 - MIM_MARGIN, x1 + MIM_MARGIN, y1 + MIM_MARGIN)
    block.rect(MET2, *bottom_pad)
    via_array(block, VIA2, bottom_pad[0] + 0.15, y0 + 0.15, bottom_pad[2] - 0.15, y1 - 0.15)
    # top plate: via3 over the capm, met4 across to a met3 island on the right
    via_array(block, VIA3, x0 + MIM_MARGIN, y0 + MIM_MARGIN, x1 - MIM_MARGIN, y1 - MIM_MARGIN, pitch=1.0)
    island_x0 = x1 + MIM_MARGIN + 1.3      # capm.2b: 1.2 from the bottom plate, capm.11: 1.34 from capm
    top_pad = (island_x0, y0, island_x0 + MIM_PAD, y1)
    block.rect(MET4, x0 + 0.2, y0 + 0.2, top_pad[2], y1 - 0.2)
    block.rect(MET3, *top_pad)
    block.rect(MET2, *top_pad)
    via_array(block, VIA3, top_pad[0] + 0.15, y0 + 0.4, top_pad[2] - 0.15, y1 - 0.4)
    via_array(block, VIA2, top_pad[0] + 0.15, y0 + 0.15, top_pad[2] - 0.15, y1 - 0.15)
    return bottom_pad, top_pad


# CAPACITOR STRAPS
# The plates reach their spines on met3, since a met2 strap would cross the spines between.
def strap(block, x_from, spine_x, y):
    block.rect(MET3, min(x_from, spine_x - 0.3), y - 0.4, max(x_from, spine_x + 0.3), y + 0.4)
    for offset in (-0.2, 0.2):
        block.square(VIA2, spine_x, y + offset, 0.2)


def reach_spine(block, net, spine_x, y):
    """Stretches a net's spine to y, where a strap lands."""
    ys = [track_y for name, track_y, _, _ in block.tracks if name == net]
    nearest = min(ys, key=lambda track_y: abs(track_y - y))
    block.rect(MET2, spine_x - SPINE_W / 2, min(nearest, y - 0.6), spine_x + SPINE_W / 2, max(nearest, y + 0.6))
