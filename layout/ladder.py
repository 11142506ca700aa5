import sys

import gdstk

from rows import (CUT, LI, LICON, MCON, MET1, MET2, MIM_LEFT, MIM_RIGHT, NPC, NSDM, NWELL, POLY, PSDM,
                  RING_CLEARANCE, ROW_GAP, TAP, TAP_W, TRACK_PITCH, TRACK_W, VIA, VIA_CUT, Block, mim, segment,
                  series, single)

DNWELL, POLYRES, RPM = (64, 18), (66, 13), (86, 20)

# STRING AND ZERO RESISTOR
UNIT_W, UNIT_L = 0.69, 24.24           # res_high_po_0p69 string unit
ZERO_W, ZERO_L = 0.35, 22.13           # res_high_po_0p35, ten in series make the 230 um zero resistor
ZERO_UNITS = 10
RES_SPACE = 0.48
HEAD = 2.08                            # poly beyond the body, which holds the 2.0 um contact slot
TAPS = {0: "string_foot", 14: "replica", 15: "servo_tap", 20: "clamp_tap", 35: "tap1", 54: "tap2"}

# Slots of the 54 units from left to right by segment between taps: A units 1-14, B unit 15,
# C 16-20, D 21-35, E 36-54. Every segment lies in mirrored shells about the string's centre,
# so each even tap holds its ratio exactly under a linear gradient; the odd segments share the
# eight middle slots, which leaves taps 15 and 35 half a slot off, the least an odd count allows.
SLOT_SEGMENTS = "AAAAAAAEEEEEEEEDDDDDDCCDEECBDDECCDDDDDDEEEEEEEEAAAAAAA"
CHAIN = {  # slots of each segment's units in the string's order
    "A": [0, 1, 2, 3, 4, 5, 6, 47, 48, 49, 50, 51, 52, 53],
    "B": [27],
    "C": [26, 22, 21, 31, 32],
    "D": [33, 34, 35, 36, 37, 38, 29, 28, 23, 20, 19, 18, 17, 16, 15],
    "E": [14, 13, 12, 11, 10, 9, 8, 7, 24, 25, 30, 39, 40, 41, 42, 43, 44, 45, 46],
}

# CAPACITORS
SHUNT_CAP = 38.73                      # 3 pF, also the servo's
TAP2_CAP = 22.36                       # 1 pF
CAP_GAP = 2.0

# MOS UNITS
PAIR_W, PAIR_L = 2.0, 13.0
LIMIT_W, LIMIT_L = 1.0, 4.0
SOURCE_W, SOURCE_L = 12.0, 6.0
FOLLOWER_W, FOLLOWER_L = 4.0, 8.0
SENSE_W, SENSE_L = 1.0, 2.0
CLAMP_W, CLAMP_L = 2.0, 1.0

# WELL SPACING
WELL_MARGIN = 0.4                      # n-well around a follower or the sense group
HOLE_MARGIN = 0.6                      # p-well hole in the deep n-well around its diffusion
DNW_ENCLOSURE = 1.6                    # deep n-well beyond its holes (nwell.6 asks 1.03)
DNW_NWELL = 0.6                        # n-well ring beyond the deep n-well (nwell.5a asks 0.4)
WELL_GAP = 2.4                         # between two follower wells' diffusions and taps
HOLE_GAP = 2.6                         # between two holes' diffusions and taps
DNW_GAP = 3.6                          # from a substrate diffusion to a hole's diffusion

PORTS = ["vdd", "vss", "vctrl", "pbias", "nbias", "pdh", "pdl", "t1a", "t1b", "t2a", "t2b",
         "vc", "vr1", "vr2", "sout", "sin", "replica", "replica_copy", "servo_zero"]
# The shunt's gate must follow vdd: its spine runs innermost, beside vdd's, so its tracks cross
# no other spine. Each fF from it to a quiet net passes ripple to the string.
LEFT_SPINES = ["shunt_gate", "vdd", "vss", "servo_zero", "string_foot", "replica", "clamp_tap", "tap2",
               "servo_tap", "tap1", "sense_out", "replica_copy", "replica_gate",
               "return_gate", "shunt_source", "pbias", "nbias"]
RIGHT_SPINES = ["vctrl", "vc", "vr1", "vr2", "ctrl_foot", "limit_gate", "clamp_source",
                "clamp_gate", "extra_mid", "sense_source", "reference_out", "sout", "sin",
                "t1a", "t1b", "t2a", "t2b", "pdh", "pdl"]


def dummy(width, length, net):
    return (width, length, [net, net], [net])


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# RESISTOR ARRAY
def string_nets():
    """Slot, orientation and end nets of every string unit."""
    order = [slot for name in "ABCDE" for slot in CHAIN[name]]
    assert sorted(order) == list(range(54))
    assert all(SLOT_SEGMENTS[slot] == name for name in "ABCDE" for slot in CHAIN[name])
    nets = [TAPS.get(k, f"s{k}") for k in range(55)]
    return [(slot, nets[k], nets[k + 1]) for k, slot in enumerate(order)]


def check_centroids():
    centre = (len(SLOT_SEGMENTS) - 1) / 2
    order = [slot for name in "ABCDE" for slot in CHAIN[name]]
    for tap in TAPS:
        if tap:
            offset = sum(slot - centre for slot in order[:tap])
            assert abs(offset) <= (0.5 if tap % 2 else 0.0), (tap, offset)


def resistor_array(block, y_start):
    """Draws the zero resistor, the dummies and the string in one row; returns the top of its
    wiring and its bounding box."""
    # slots from left to right: zero units, dummy, string, dummy
    slots = []
    x = 0.0
    for _ in range(ZERO_UNITS):
        slots.append({"w": ZERO_W, "l": ZERO_L, "x": x})
        x += ZERO_W + RES_SPACE
    x += (UNIT_W - ZERO_W) / 2
    for _ in range(56):
        slots.append({"w": UNIT_W, "l": UNIT_L, "x": x})
        x += UNIT_W + RES_SPACE
    shift = -(slots[0]["x"] + slots[-1]["x"]) / 2
    for slot in slots:
        slot["x"] += shift
    string_first = ZERO_UNITS + 1
    dummies = [ZERO_UNITS, len(slots) - 1]

    # terminals: (slot, side) per net; odd units run up, even units down
    zero = [(index, "servo_zero" if index == 0 else f"zero{index}",
             "vss" if index == ZERO_UNITS - 1 else f"zero{index + 1}") for index in range(ZERO_UNITS)]
    string_units = [(string_first + slot, low, high) for slot, low, high in string_nets()]
    terminals = {}
    for chain in (zero, string_units):
        for number, (slot, low, high) in enumerate(chain):
            low_side, high_side = ("bottom", "top") if number % 2 == 0 else ("top", "bottom")
            terminals.setdefault(low, []).append((slot, low_side))
            terminals.setdefault(high, []).append((slot, high_side))
    tap_nets = set(TAPS.values()) | {"servo_zero", "vss"}

    # links: bridges between neighbours, met2 tracks for the rest
    bridges, links = [], {"top": [], "bottom": []}
    for net, ends in terminals.items():
        if len(ends) < 2:
            continue
        (slot_a, side_a), (slot_b, side_b) = sorted(ends)
        assert side_a == side_b, net
        if slot_b - slot_a == 1:
            bridges.append((slot_a, slot_b, side_a))
        else:
            links[side_a].append((slots[slot_a]["x"], slots[slot_b]["x"], net, slot_a, slot_b))
    track_of = {}
    levels = {}
    for side in ("top", "bottom"):
        ends = []
        for x0, x1, net, slot_a, slot_b in sorted(links[side]):
            for number, end in enumerate(ends):
                if end + 1.0 < x0:
                    ends[number] = x1
                    break
            else:
                number = len(ends)
                ends.append(x1)
            track_of[net] = number
        taps = sorted((min(slot for slot, _ in terminals[net]), net)
                      for net in tap_nets if terminals[net][0][1] == side)
        levels[side] = (len(ends), [net for _, net in taps])

    # geometry
    bottom_links, bottom_taps = levels["bottom"]
    body_y0 = y_start + 0.3 + (len(bottom_taps) + bottom_links) * TRACK_PITCH + 0.3 + 2.05

    def level_y(side, index):
        if side == "bottom":
            return body_y0 - 2.05 - 0.6 - index * TRACK_PITCH
        return body_y0 + UNIT_L + 2.05 + 0.6 + index * TRACK_PITCH

    for slot in slots:
        draw_unit(block, slot["x"], body_y0, slot["w"], slot["l"])
    left = slots[0]["x"] - ZERO_W / 2
    right = slots[-1]["x"] + UNIT_W / 2
    top = body_y0 + UNIT_L + HEAD
    bottom = body_y0 - HEAD
    block.rect(RPM, left - 0.29, bottom - 0.2, right + 0.29, top + 0.2)
    block.rect(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    block.rect(NPC, left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)

    def head_end(slot, side):
        if side == "bottom":
            return body_y0 - 2.05
        return body_y0 + slots[slot]["l"] + 2.05

    for slot_a, slot_b, side in bridges:
        end = head_end(slot_a, side)
        y0, y1 = (end - 1.0, end) if side == "top" else (end, end + 1.0)
        block.rect(MET1, slots[slot_a]["x"], y0, slots[slot_b]["x"], y1)

    risers = {}
    for side in ("top", "bottom"):
        links_count, taps = levels[side]
        for x0, x1, net, slot_a, slot_b in links[side]:
            y = level_y(side, track_of[net])
            block.rect(MET2, x0 - 0.3, y - TRACK_W / 2, x1 + 0.3, y + TRACK_W / 2)
            for slot in (slot_a, slot_b):
                block.square(VIA, slots[slot]["x"], y, VIA_CUT)
                risers[(slot, side)] = max(risers.get((slot, side), 0), track_of[net])
        for index, net in enumerate(taps):
            slot = min(s for s, _ in terminals[net])
            level = links_count + index
            risers[(slot, side)] = max(risers.get((slot, side), 0), level)
            block.tracks.append((net, level_y(side, level), slots[slot]["x"], slots[slot]["x"]))
    for (slot, side), level in risers.items():
        end = head_end(slot, side)
        y = level_y(side, level)
        x = slots[slot]["x"]
        if side == "top":
            block.rect(MET1, x - TRACK_W / 2, end - 0.2, x + TRACK_W / 2, y + 0.16)
        else:
            block.rect(MET1, x - TRACK_W / 2, y - 0.16, x + TRACK_W / 2, end + 0.2)

    # dummies: both heads on a substrate tap below the unit
    for slot in dummies:
        x = slots[slot]["x"]
        block.rect(MET1, x - 0.295, body_y0 - 2.05, x + 0.295, body_y0 + UNIT_L + 2.05)
        tap_y1 = bottom - 0.6
        block.rect(TAP, x - 0.3, tap_y1 - 0.6, x + 0.3, tap_y1)
        block.rect(PSDM, x - 0.5, tap_y1 - 0.8, x + 0.5, bottom)
        block.square(LICON, x, tap_y1 - 0.3, CUT)
        block.rect(LI, x - 0.2, tap_y1 - 0.5, x + 0.2, body_y0 - 0.08)

    top_links, top_taps = levels["top"]
    wiring_top = level_y("top", top_links + len(top_taps) - 1) + 0.3
    return wiring_top, (left - 0.3, bottom - 0.2, right + 0.3, top + 0.2)


def draw_unit(block, x, y0, width, length):
    """One res_high_po unit, its body from y0 to y0 + length, with the kit's contact heads."""
    y1 = y0 + length
    half = width / 2
    block.rect(POLY, x - half, y0 - HEAD, x + half, y1 + HEAD)
    block.rect(POLYRES, x - half, y0, x + half, y1)
    metal_half = 0.295 if width > 0.5 else 0.125
    columns = [-0.18, 0.18] if width > 0.5 else [0.0]
    for sign, edge in ((-1, y0), (1, y1)):
        inner, outer = edge, edge + sign * 2.0
        block.rect(LICON, x - 0.095, min(inner, outer), x + 0.095, max(inner, outer))
        block.rect(LI, x - half, min(edge - sign * 0.08, edge + sign * HEAD),
                   x + half, max(edge - sign * 0.08, edge + sign * HEAD))
        block.rect(MET1, x - metal_half, min(edge - sign * 0.055, edge + sign * 2.05),
                   x + metal_half, max(edge - sign * 0.055, edge + sign * 2.05))
        for row in range(6):
            y = edge + sign * (0.1 + row * 0.36)
            for column in columns:
                block.square(MCON, x + column, y, CUT)


# ROWS
def limit_rows():
    unit = {"C": single(LIMIT_W, LIMIT_L, "limit_gate", "ctrl_foot", "vss"),
            "D": single(LIMIT_W, LIMIT_L, "limit_gate", "limit_gate", "vss")}
    end = dummy(LIMIT_W, LIMIT_L, "vss")
    return [[end] + [unit[name] for name in pattern] + [end] for pattern in ("CDCDCDCDC", "DCCDDCCD")]


def replica_row():
    diode_left = series(PAIR_W, PAIR_L, "replica_gate", "replica_gate", "vss")
    diode_right = (PAIR_W, PAIR_L, ["vss", None, "replica_gate"], ["replica_gate"] * 2)
    copy = series(PAIR_W, PAIR_L, "replica_gate", "shunt_gate", "replica_copy")
    end = dummy(PAIR_W, 1.0, "vss")
    return [segment([end, diode_left], lvt=True),
            segment([copy, copy], lvt=True, tap=True, gap=DNW_GAP),
            segment([diode_right, end], lvt=True, gap=DNW_GAP)]


def clamp_row():
    diode = single(CLAMP_W, CLAMP_L, "clamp_gate", "clamp_gate", "clamp_source")
    clamp = single(CLAMP_W, CLAMP_L, "clamp_gate", "vdd", "vc")
    return [segment([diode] * 4, lvt=True, tap=True),
            segment([clamp], lvt=True, tap=True, gap=HOLE_GAP),
            segment([diode] * 4, lvt=True, tap=True, gap=HOLE_GAP)]


def mixed_row():
    plain = [single(2.0, 16.0, "return_gate", "return_gate", "vss"),
             single(2.0, 16.0, "return_gate", "replica", "vss"),
             single(4.0, 0.5, "pdl", "string_foot", "vss"),
             single(1.0, 8.0, "nbias", "extra_mid", "vss"),
             single(0.5, 8.0, "nbias", "sout", "vss"),
             single(2.0, 1.0, "nbias", "vdd", "sense_out"),
             single(1.0, 0.5, "pdh", "tap2", "vss"),
             single(1.0, 0.5, "pdh", "clamp_gate", "vss"),
             single(1.0, 0.5, "pdh", "sense_out", "vss")]
    lvt = [single(1.0, 1.0, "ctrl_foot", "ctrl_foot", "extra_mid"),
           single(4.0, 4.0, "reference_out", "reference_out", "vss"),
           single(4.0, 4.0, "reference_out", "sense_out", "vss"),
           single(8.0, 1.0, "sense_out", "sout", "vss"),
           single(4.0, 2.0, "replica_gate", "shunt_gate", "tap2")]
    return [segment(plain), segment(lvt, lvt=True, gap=1.5)]


def follower_row():
    followers = [("tap1", "vss", "vr1"), ("vctrl", "ctrl_foot", "vc"),
                 ("tap2", "vss", "vr2"), ("clamp_tap", "limit_gate", "clamp_source")]
    return [segment([single(FOLLOWER_W, FOLLOWER_L, gate, drain, source)], lvt=True, tap=True,
                    gap=WELL_GAP) for gate, drain, source in followers]


def sense_row():
    groups = [[("t1a", "sense_out"), ("t2a", "sense_out")], [("servo_tap", "reference_out")],
              [("t1b", "sense_out"), ("t2b", "sense_out")]]
    return [segment([single(SENSE_W, SENSE_L, gate, drain, "sense_source") for gate, drain in group],
                    lvt=True, tap=True, gap=0.8) for group in groups]


def feed_rows():
    feed = series(1.15, 8.0, "pbias", "replica_gate", "vdd")
    end = dummy(1.15, 1.0, "vdd")
    first = [segment([end] + [feed] * 4 + [end]),
             segment([single(2.0, 8.0, "pbias", "sense_source", "vdd"),
                      single(4.0, 0.5, "pbias", "shunt_source", "vdd")], gap=1.5)]
    second = [segment([end] + [feed] * 4 + [end]),
              segment([single(1.0, 0.5, "pdl", "shunt_gate", "vdd"),
                       single(1.0, 0.5, "pdl", "sout", "vdd")], gap=1.5),
              segment([single(2.0, 2.0, "shunt_gate", "tap2", "shunt_source")], lvt=True, gap=1.5)]
    end = dummy(1.18, 1.0, "vdd")
    copies = [segment([end, series(1.18, 20.0, "pbias", "shunt_gate", "vdd"),
                       series(1.18, 20.0, "pbias", "return_gate", "vdd"), end])]
    return [copies, first, second]


def source_rows():
    unit = {"S": single(SOURCE_W, SOURCE_L, "sout", "sout", "vdd"),
            "c": single(SOURCE_W, SOURCE_L, "sin", "vc", "vdd"),
            "1": single(SOURCE_W, SOURCE_L, "sin", "vr1", "vdd"),
            "2": single(SOURCE_W, SOURCE_L, "sin", "vr2", "vdd"),
            "k": single(SOURCE_W, SOURCE_L, "sin", "clamp_gate", "vdd")}
    end = dummy(SOURCE_W, 1.0, "vdd")
    return [[segment([end] + [unit[name] for name in pattern] + [end])] for pattern in ("Sc12kS", "Sk21cS")]


def build(path):
    check_centroids()
    ladder = Block("ladder")
    wells, holes = [], []

    # SUBSTRATE REGION
    y = RING_CLEARANCE + TAP_W
    y, array_box = resistor_array(ladder, y)
    y += ROW_GAP
    gaps = [y - ROW_GAP / 2]
    y, boxes = ladder.segmented_row(y, follower_row(), pmos=True)
    wells += [grow(box, WELL_MARGIN) for box in boxes]
    gaps.append(y - ROW_GAP / 2)
    y, boxes = ladder.segmented_row(y, sense_row(), pmos=True)
    wells.append(grow((boxes[0][0], boxes[0][1], boxes[-1][2], boxes[-1][3]), WELL_MARGIN))
    gaps.append(y - ROW_GAP / 2)
    for strips in limit_rows():
        y, _ = ladder.segmented_row(y, [segment(strips)])
        gaps.append(y - ROW_GAP / 2)
    copy_boxes = []
    for _ in range(2):
        y, boxes = ladder.segmented_row(y, replica_row())
        copy_boxes.append(boxes[1])
        gaps.append(y - ROW_GAP / 2)
    copy_hole = grow((copy_boxes[0][0], copy_boxes[0][1], copy_boxes[1][2], copy_boxes[1][3]), HOLE_MARGIN)
    holes.append(copy_hole)
    between_replica_rows, vdd_tap_y = gaps[-2], gaps[-1]
    ladder.tied_strip("replica_copy", copy_hole[0] + 0.6, copy_hole[2] - 0.6, between_replica_rows, PSDM)
    y, boxes = ladder.segmented_row(y, clamp_row())
    holes += [grow(box, HOLE_MARGIN) for box in boxes]
    gaps.append(y - ROW_GAP / 2)
    y, _ = ladder.segmented_row(y, mixed_row())
    gaps.append(y - ROW_GAP / 2)
    nmos_top = y

    # DEEP N-WELL
    deep = grow((min(h[0] for h in holes), min(h[1] for h in holes),
                 max(h[2] for h in holes), max(h[3] for h in holes)), DNW_ENCLOSURE)
    ring_well = grow(deep, DNW_NWELL)
    ladder.rect(DNWELL, *deep)
    well = gdstk.boolean(gdstk.rectangle(ring_well[:2], ring_well[2:]),
                         [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not", layer=NWELL[0], datatype=NWELL[1])
    for polygon in well:
        ladder.cell.add(polygon)
    ladder.tied_strip("vdd", deep[0] + 0.5, deep[2] - 0.5, vdd_tap_y, NSDM)
    for box in wells:
        ladder.rect(NWELL, *box)

    # PMOS REGION
    well_bottom = nmos_top + RING_CLEARANCE + 1.5
    y = well_bottom + RING_CLEARANCE + TAP_W
    pmos_gaps = []
    for segments in feed_rows() + source_rows():
        y, _ = ladder.segmented_row(y, segments, pmos=True)
        pmos_gaps.append(y - ROW_GAP / 2)
    pmos_top = y

    # CAPACITORS
    caps_y = pmos_top + RING_CLEARANCE + 2.0
    caps = [("shunt_gate", "vdd", SHUNT_CAP), ("sense_out", "servo_zero", SHUNT_CAP), ("tap2", "vss", TAP2_CAP)]
    cap_span = sum(size + MIM_LEFT + MIM_RIGHT for _, _, size in caps) + CAP_GAP * (len(caps) - 1)
    x = -cap_span / 2 + MIM_LEFT
    pads = []
    for top_net, bottom_net, size in caps:
        bottom_pad, top_pad = mim(ladder, x, caps_y, size, size)
        pads += [(bottom_net, bottom_pad), (top_net, top_pad)]
        x += size + MIM_RIGHT + CAP_GAP + MIM_LEFT
    for index, (net, pad) in enumerate(pads):
        y_track = caps_y + 1.0 + index * 1.2
        centre = (pad[0] + pad[2]) / 2
        ladder.square(VIA, centre, y_track, VIA_CUT)
        ladder.tracks.append((net, y_track, centre, centre))

    # SPINES AND RINGS
    extent = max(max(abs(t[2]), abs(t[3])) for t in ladder.tracks)
    extent = max(extent, -array_box[0], array_box[2], -ring_well[0], ring_well[2], cap_span / 2)
    half_width = extent + 1.0
    _, ring_left, ring_right = ladder.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top,
                                            well_bottom, pmos_top, pmos_gaps=pmos_gaps[:-1])
    keep_out = [grow(deep, DNW_NWELL)] + wells
    for y in gaps:
        ladder.gap_taps(y, ring_left, ring_right, keep_out)

    ladder.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
