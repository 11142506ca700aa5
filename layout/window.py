import sys

from rows import MIM_LEFT, MIM_RIGHT, RING_CLEARANCE, TAP_W, Block, mim, reach_spine, series, single, strap

# UNITS
SCALE_W, SCALE_L = 2.0, 13.0            # each half of a boost unit, the scale pair unit, lvt
SWITCH_W, SWITCH_L = 2.0, 0.5
BOOST_UNITS = 6
TIMER_CAP = 17.32                       # 0.6 pF MIM
TIMER_W, TIMER_L = 0.5, 8.0
RESET_W, RESET_L = 1.0, 0.5
WINDOW_N_W, WINDOW_N_L = 4.0, 0.5       # the timer inverter's strong pull-down
WINDOW_P_W, WINDOW_P_L = 1.0, 4.0       # and its weak pull-up
PRESET_W, PRESET_L = 2.0, 0.5           # collector gate presets
SERVO_RESET_W, SERVO_RESET_L = 1.0, 0.5  # empties the servo capacitor

PORTS = ["vdd", "vss", "threshold", "pbias", "pdh", "io1g1", "io1g2", "servo_zero"]
LEFT_SPINES = ["vss", "vdd", "pdh", "io1g1", "io1g2", "servo_zero"]
RIGHT_SPINES = ["threshold", "pbias", "boost_top", "window", "timer"]


# BOOST ROWS
# The six boost units are scale pair units in two lvt rows of three; their switches share one
# strip of six gates with pbias and boost_top alternating.
def boost_row():
    unit = series(SCALE_W, SCALE_L, "threshold", "boost_top", "vss")
    return [unit, unit, unit]


def nmos_switch_row():
    nets = ["pbias" if index % 2 == 0 else "boost_top" for index in range(BOOST_UNITS + 1)]
    switches = (SWITCH_W, SWITCH_L, nets, ["window"] * BOOST_UNITS)
    reset = single(RESET_W, RESET_L, "pdh", "timer", "vss")
    window = single(WINDOW_N_W, WINDOW_N_L, "timer", "window", "vss")
    presets = [single(PRESET_W, PRESET_L, "pdh", net, "vss") for net in ("io1g1", "io1g2")]
    servo_reset = single(SERVO_RESET_W, SERVO_RESET_L, "pdh", "servo_zero", "vss")
    return presets + [servo_reset, reset, window, switches]


def pmos_row():
    feed = single(TIMER_W, TIMER_L, "pbias", "timer", "vdd")
    window = single(WINDOW_P_W, WINDOW_P_L, "timer", "window", "vdd")
    return [feed, window]


def build(path):
    block = Block("window")

    # NMOS REGION
    y = RING_CLEARANCE + TAP_W
    y = block.row("switches", y, nmos_switch_row(), 0.0)
    for name in ("boost_a", "boost_b"):
        y = block.row(name, y, boost_row(), 0.0, lvt=True)
    nmos_top = y
    nmos_gaps = block.gaps[:-1]

    # PMOS REGION
    well_bottom = nmos_top + RING_CLEARANCE + 1.5
    y = well_bottom + RING_CLEARANCE + TAP_W
    y = block.row("timer", y, pmos_row(), 0.0, pmos=True)
    pmos_top = y
    pmos_gaps = block.gaps[len(nmos_gaps) + 1:-1]

    # SPINES AND RINGS
    half_width = max(box[2] for _, box in block.rows) + 1.0
    spine_x, _, _ = block.frame(half_width, LEFT_SPINES, RIGHT_SPINES, PORTS, nmos_top, well_bottom,
                                pmos_top, nmos_gaps, pmos_gaps)

    # TIMER CAPACITOR
    # Over the NMOS rows, which use no metal above met1 inside the spines; its plates reach the
    # timer and vss spines on met3.
    y0 = RING_CLEARANCE + TAP_W
    x0 = MIM_LEFT - (MIM_LEFT + TIMER_CAP + MIM_RIGHT) / 2
    bottom_pad, top_pad = mim(block, x0, y0, TIMER_CAP, TIMER_CAP)
    centre = y0 + TIMER_CAP / 2
    strap(block, top_pad[0], spine_x["timer"], centre)
    reach_spine(block, "timer", spine_x["timer"], centre)
    strap(block, bottom_pad[2], spine_x["vss"], centre)
    reach_spine(block, "vss", spine_x["vss"], centre)

    block.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
