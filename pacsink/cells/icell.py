"""Unit current sink icell of CSDAC8 and its row-end dummy icell_dummy."""

import itertools
from dataclasses import dataclass

from pacsink import design
from pacsink.cells import Cell, environment
from pacsink.layout import (
    CHANNEL,
    CONT,
    CUT_PAD,
    GRID,
    HEIGHT,
    HV_BOTTOM,
    JOG,
    LINE,
    LV_ABOVE_BAND,
    LV_LEFT,
    LV_ROOM,
    M1_WIDE_SPACE,
    PLATE_BOTTOM,
    RAIL,
    SPINE,
    STRAP,
    WIDTH,
    Canvas,
    Device,
    LayoutError,
    RouteError,
    Segment,
    _activ_width,
    _centre,
    _clear,
    _finger,
    _tap,
    bottom_strap,
    gate_strip,
    riser,
    snap,
    stripe_via,
    tracks,
)

HV_ROW = ("cancel", "sink", "switch", "cascode")
HV_GAPS = {"cascode": 0.7, "switch": 0.6, "sink": 0.5}  # Activ gap to the next device on the left
FINGER_MIN = 0.6
LV_SHIFT = 0.5
LV_SHIFTS = 8
PLATE_COVER = 0.2  # plate beyond the gate risers on the side of the iout column
NEXT_OPENING = 1.5  # plate opening along the left edge, for the iout column of the next cell


# NETLISTS
def render(point, cancel=True):
    template = environment().get_template("icell.spice.j2")
    return template.render(cell=point["icell"], models=design.ICELL_DEVICES, cancel=cancel)


def render_dummy(point):
    template = environment().get_template("icell_dummy.spice.j2")
    return template.render(cell=point["icell"], models=design.ICELL_DEVICES)


# HV ROW FIT
def hv_fit(cell):
    """Place the hv row against the right edge and return the room left: the row's slack and each
    device's finger slack under the track its gate riser climbs to, in um (negative does not fit)."""
    track = tracks()
    x = {}
    left = WIDTH - 0.8
    for name in reversed(HV_ROW):
        left -= _activ_width(cell[name])
        x[name] = left
        left -= HV_GAPS.get(name, 0.0)
    en_n_x = snap(x["cancel"] - 0.5)
    row_slack = en_n_x - CUT_PAD / 2 - (SPINE + M1_WIDE_SPACE)
    # A gate strip must stay below the track its riser climbs to.
    ceiling = {
        "cancel": _centre(track["vbias"]),
        "sink": _centre(track["vbias"]),
        "switch": track["vss_a"]["low"] - 0.21 - JOG / 2 - 2 * (JOG + 0.21),
        "cascode": _centre(track["vcasc"]),
    }
    fingers = {name: ceiling[name] - 0.18 - HV_BOTTOM - _finger(cell[name]) for name in HV_ROW}
    return {
        "x": x,
        "row_slack_um": row_slack,
        "finger_slack_um": fingers,
        "row_width_um": WIDTH - 0.8 - x["cancel"],
        "finger_max_um": max(_finger(cell[name]) for name in HV_ROW),
    }


# CELL
def draw(layout, name, point, dummy=False):
    """Draw the cell, shifting the logic along the row until its outputs route clear of the hv risers."""
    design.check(point)
    failure = None
    for step in range(LV_SHIFTS):
        cell = layout.create_cell(name)
        try:
            _draw(layout, cell, point, dummy, snap(LV_LEFT + step * LV_SHIFT))
            return cell
        except RouteError as error:
            layout.delete_cell(cell.cell_index())
            failure = error
    raise failure


def draw_icell(layout, point):
    return draw(layout, "icell", point)


def draw_dummy(layout, point):
    return draw(layout, "icell_dummy", point, dummy=True)


def _draw(layout, cell, point, dummy, lv_left):
    # The kit PCells are created in this order, and their variant names follow it.
    canvas = Canvas(layout, cell)
    track = tracks()
    draw_tracks(canvas, track)
    logic, hv = draw_devices(canvas, point["icell"], track, lv_left)
    risers = draw_wiring(canvas, point["icell"], logic, hv, track, dummy)
    draw_shield(canvas, track, hv, risers)
    draw_ports(canvas, track, dummy)
    return cell


CELLS = (
    Cell("icell", render, draw_icell),
    Cell("icell_dummy", render_dummy, draw_dummy),
)


# TRACKS
def draw_tracks(canvas, track):
    """vss rails over their ptap1 rows, the spine, the Metal2 band and the Metal4 columns."""
    canvas.box("Metal1", 0, 0, WIDTH, RAIL)
    canvas.box("Metal1", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    canvas.box("Metal1", 0, 0, SPINE, HEIGHT)
    _tap(canvas, "ptap1", 0.4, 0.2, WIDTH - 0.8, 0.3)
    _tap(canvas, "ptap1", 0.4, HEIGHT - 0.5, WIDTH - 0.8, 0.3)

    for key, spec in track.items():
        if spec["layer"] == "Metal2":
            canvas.box("Metal2", 0, spec["low"], WIDTH, spec["high"])
    for key in ("vss_a", "vss_b", "vss_c"):
        canvas.via("Via1", SPINE / 2, _centre(track[key]))
        for k in range(int((WIDTH - 1.0) / 1.6) + 1):
            canvas.via("Via2", 0.5 + k * 1.6, _centre(track[key]))

    for key in ("iout", "col_n"):
        canvas.box("Metal4", track[key]["low"], 0, track[key]["high"], HEIGHT)


# DEVICES
@dataclass
class Logic:
    """The placed OAI21, inverter and cascode pull-up above the band, with the n-well tie."""

    p: list
    n: list
    pullup: Device
    pitch: float
    gates: list
    y_mid: float
    y_chan: float
    y_nmid: float
    n_bottom: float
    p_bottom: float
    tap_left: float
    pad_y: float  # row_n, prev_n and col_n gate pads below the PMOS row


@dataclass
class HvRow:
    cancel: Device
    sink: Device
    switch: Device
    cascode: Device
    en_n_x: float

    @property
    def devices(self):
        return (self.cancel, self.sink, self.switch, self.cascode)


def draw_devices(canvas, cell, track, lv_left):
    logic = place_logic(canvas, cell, track, lv_left)
    hv = place_hv_row(canvas, cell)
    return logic, hv


def place_logic(canvas, cell, track, left):
    band_top = track["dvdd"]["high"]
    n_size, p_size, u_size = cell["logic_n"], cell["logic_p"], cell["pullup"]
    for name, size in (("logic_n", n_size), ("logic_p", p_size), ("pullup", u_size)):
        if int(size["ng"]) != 1:
            raise LayoutError(f"icell.{name}.ng is {size['ng']}; the cell draws its logic with one finger")
    p_height = max(_finger(p_size), _finger(u_size))
    if _finger(n_size) + p_height > LV_ROOM + 1e-9:
        raise LayoutError(
            f"logic finger heights {_finger(n_size):.3g} + {p_height:.3g} um exceed the {LV_ROOM} um the pitch leaves"
        )
    if _finger(p_size) < 0.5:
        raise LayoutError(f"icell.logic_p.w_um is {p_size['w_um']}; the logic PMOS must be at least 0.5 um wide")

    # PMOS row, pull-up, NMOS row
    pitch = max(_activ_width(n_size), _activ_width(p_size)) + 0.21
    y_mid = snap(band_top + LV_ABOVE_BAND + p_height / 2)
    p = []
    for k in range(4):
        centre = left + pitch * k + pitch / 2
        p.append(Device(canvas, "pmos", p_size, centre - _activ_width(p_size) / 2, snap(y_mid - _finger(p_size) / 2)))
    gate_e = p[3].gate_centre(0) + _activ_width(p_size) / 2 + 0.21 + _activ_width(u_size) / 2
    pullup = Device(canvas, "pmos", u_size, gate_e - _activ_width(u_size) / 2, snap(y_mid - _finger(u_size) / 2))
    p_top = max(d.top for d in p + [pullup])
    p_bottom = p[0].bottom
    n_bottom = snap(p_top + CHANNEL)
    n = [Device(canvas, "nmos", n_size, device.gate_centre(0) - _activ_width(n_size) / 2, n_bottom) for device in p]
    if n[3].top > HEIGHT - 0.85 + 1e-9:
        raise LayoutError("logic rows do not fit under the top vss rail")

    # n-well and its tie
    tap_left = pullup.right + 0.8
    tap_bottom = snap(min(y_mid, n_bottom - 0.31 - 0.74) - 0.5)
    if y_mid - (tap_bottom + 0.5) > 0.3:
        raise LayoutError("the n-well tie does not fit beside the logic PMOS")
    _tap(canvas, "ntap1", tap_left, tap_bottom, 1.0, 1.0)
    well_bottom = min(p_bottom - 0.31, tap_bottom - 0.24)
    well_top = max(p_top + 0.31, tap_bottom + 1.24)
    if well_top > n_bottom - 0.31 + 1e-9:
        raise LayoutError("the n-well tie does not fit beside the logic PMOS")
    canvas.box("NWell", p[0].left - 0.31, well_bottom, tap_left + 1.24, well_top)

    pad_y = p_bottom - 0.33
    if pad_y - CUT_PAD / 2 < track["dvdd"]["high"] + 0.21 - 1e-9:
        raise LayoutError("the col_n via stack does not fit between the dvdd track and the logic")

    return Logic(
        p=p,
        n=n,
        pullup=pullup,
        pitch=pitch,
        gates=[device.gate_centre(0) for device in p],
        y_mid=y_mid,
        y_chan=snap((p_top + n_bottom) / 2),
        y_nmid=snap(n_bottom + _finger(n_size) / 2),
        n_bottom=n_bottom,
        p_bottom=p_bottom,
        tap_left=tap_left,
        pad_y=pad_y,
    )


def place_hv_row(canvas, cell):
    sizes = {name: cell[name] for name in HV_ROW}
    fit = hv_fit(cell)
    for name, size in sizes.items():
        if _finger(size) < FINGER_MIN:
            raise LayoutError(f"icell.{name}: finger width {_finger(size):.3g} um is under the {FINGER_MIN} um the wiring needs")
    if fit["row_slack_um"] < -1e-9:
        raise LayoutError(f"hv devices are {-fit['row_slack_um']:.2f} um too wide for the {WIDTH} um pitch")
    for name, size in sizes.items():
        if fit["finger_slack_um"][name] < -1e-9:
            highest = _finger(size) + fit["finger_slack_um"][name]
            raise LayoutError(f"icell.{name}: finger width {_finger(size):.3g} um exceeds the {highest:.2f} um the pitch leaves")

    x = fit["x"]
    row = HvRow(
        cancel=Device(canvas, "nmosHV", sizes["cancel"], x["cancel"], HV_BOTTOM),
        sink=Device(canvas, "nmosHV", sizes["sink"], x["sink"], HV_BOTTOM),
        switch=Device(canvas, "nmosHV", sizes["switch"], x["switch"], HV_BOTTOM),
        cascode=Device(canvas, "nmosHV", sizes["cascode"], x["cascode"], HV_BOTTOM),
        en_n_x=snap(x["cancel"] - 0.5),
    )
    canvas.box("ThickGateOx", 0, HV_BOTTOM - 0.52, WIDTH, max(d.top for d in row.devices) + 0.6)
    return row


# LOCAL WIRING
def draw_wiring(canvas, cell, logic, hv, track, dummy):
    feeds, input_risers = wire_logic(canvas, cell, logic, track, dummy)
    strips = wire_hv_row(canvas, hv, track, dummy)
    return route_feeds(canvas, hv, strips, feeds, input_risers, track, dummy)


def wire_logic(canvas, cell, logic, track, dummy):
    """Straps of the logic and its inputs; returns the output feeds and the input risers."""
    n_size, p_size, u_size = cell["logic_n"], cell["logic_p"], cell["pullup"]
    p1, p2, p3, p4 = logic.p
    n1, n2, n3, n4 = logic.n
    pu = logic.pullup
    gates, pitch = logic.gates, logic.pitch
    y_mid, y_chan, y_nmid, n_bottom = logic.y_mid, logic.y_chan, logic.y_nmid, logic.n_bottom

    # gate poly between the rows, pull-up gate joined to the inverter's
    # Each link is as wide as the wider finger and stops short of both Activ edges, which avoids poly notches.
    poly_half = max(n_size["l_um"], p_size["l_um"]) / 2
    for gate, p in zip(gates, logic.p):
        canvas.box("GatPoly", gate - poly_half, p.top + 0.07, gate + poly_half, n_bottom - 0.07)
    gate_d, gate_e = gates[3], pu.gate_centre(0)
    canvas.box("GatPoly", gate_d, y_chan - 0.15, gate_e + u_size["l_um"] / 2, y_chan + 0.15)
    canvas.box("GatPoly", gate_e - u_size["l_um"] / 2, pu.top, gate_e + u_size["l_um"] / 2, y_chan)

    # inverter input contact, left of its gate
    x_d = gate_d - pitch / 2
    canvas.box("GatPoly", x_d - 0.15, y_chan - 0.15, gate_d, y_chan + 0.15)
    canvas.square("Cont", x_d, y_chan, CONT)

    # en: NMOS drain, PMOS drains and the route to the inverter input
    s = lambda device, index: device.stripes[index]
    canvas.box("Metal1", s(n1, 0)[0], y_chan - STRAP / 2, x_d + 0.13, y_chan + STRAP / 2)
    canvas.box("Metal1", s(n1, 0)[0], y_chan, s(n1, 0)[1], n_bottom)
    canvas.box("Metal1", s(p1, 1)[0], p1.bottom, s(p2, 0)[1], y_chan)
    en_feed = snap((s(p1, 1)[1] + s(p2, 0)[0]) / 2)

    # en_n: inverter drains
    canvas.box("Metal1", min(s(p4, 1)[0], s(n4, 1)[0]), p4.bottom, max(s(p4, 1)[1], s(n4, 1)[1]), n4.bottom)

    # py and nx
    canvas.box("Metal1", s(p2, 1)[0], y_mid - STRAP / 2, s(p3, 0)[1], y_mid + STRAP / 2)
    canvas.box("Metal1", s(n1, 1)[0], y_nmid - STRAP / 2, s(n2, 0)[1], y_nmid + STRAP / 2)
    left = stripe_via(canvas, n2, 0, y_nmid)
    right = stripe_via(canvas, n3, 1, y_nmid)
    canvas.box("Metal2", left - CUT_PAD / 2, y_nmid - CUT_PAD / 2, right + CUT_PAD / 2, y_nmid + CUT_PAD / 2)

    # NMOS sources up to the rail
    for device, index in ((n2, 1), (n3, 0), (n4, 0)):
        x1, x2 = s(device, index)
        canvas.box("Metal1", x1, device.top, x2, HEIGHT - RAIL / 2)

    # PMOS sources, n-well tie and dvdd bar
    tap_left = logic.tap_left
    for device, index in ((p1, 0), (p3, 1), (p4, 0), (pu, 0)):
        stripe_via(canvas, device, index, y_mid)
    canvas.via("Via1", tap_left + 0.5, y_mid)
    bar_left = SPINE / 2 - CUT_PAD / 2
    canvas.box("Metal2", bar_left, y_mid - 0.15, tap_left + 0.5 + CUT_PAD / 2, y_mid + 0.15)
    if dummy:
        canvas.via("Via1", SPINE / 2, y_mid)
    else:
        canvas.box("Metal2", tap_left + 0.2, track["dvdd"]["low"] + 0.05, tap_left + 0.8, y_mid)

    # row_n and prev_n inputs below the PMOS row, col_n through the via stack
    pad_y = logic.pad_y
    input_risers = []
    for gate, net in ((gates[0], "row_n"), (gates[1], "prev_n")):
        _gate_pad(canvas, gate, pad_y)
        target = "vss_c" if dummy else net
        y_via = _centre(track[target])
        riser(canvas, gate, y_via, pad_y)
        canvas.via("Via1", gate, y_via)
        input_risers.append(Segment(net, gate, _centre(track["vss_c"]) - CUT_PAD / 2, pad_y))
    _gate_pad(canvas, gates[2], pad_y)
    x_stack = snap(gates[2] - pitch / 2)
    canvas.box("Metal1", x_stack - CUT_PAD / 2, pad_y - 0.13, gates[2], pad_y + 0.13)
    canvas.via("Via1", x_stack, pad_y)
    canvas.box("Metal2", x_stack - 0.3, pad_y - CUT_PAD / 2, x_stack + 0.3, pad_y + CUT_PAD / 2)
    canvas.via("Via2", x_stack, pad_y)
    col = _centre(track["col_n"])
    canvas.box("Metal3", min(x_stack, col) - 0.3, pad_y - CUT_PAD / 2, max(x_stack, col) + 0.3, pad_y + CUT_PAD / 2)
    canvas.via("Via3", col, pad_y)

    if dummy:
        canvas.box("GatPoly", gates[0] - 0.15, pad_y - 0.15, gates[2] + 0.15, pad_y + 0.15)
        for device in (n1, n2, n4, p3, pu):
            canvas.box("Metal1", device.stripes[0][0], device.bottom, device.stripes[1][1], device.top)

    # Each output leaves from the bottom of its PMOS drain and comes down to a jog row.
    feeds = {
        "en": Segment("en", en_feed, 0, p1.bottom, LINE / 2),
        "en_n": Segment("en_n", p4.stripe_centre(1), 0, p4.bottom, LINE / 2),
        "ncas": Segment("ncas", pu.stripe_centre(1), 0, pu.bottom, LINE / 2),
    }
    return feeds, input_risers


def _gate_pad(canvas, x, y):
    canvas.square("GatPoly", x, y, 0.3)
    canvas.square("Cont", x, y, CONT)
    canvas.box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def wire_hv_row(canvas, hv, track, dummy):
    """Source and drain straps, the iout stack and the gate strips; returns each device's gate strip."""
    cancel, sink, switch, cascode = hv.devices
    strap_low, strap_high = HV_BOTTOM - 0.44, HV_BOTTOM - 0.18

    # sink source to the rail, drain on Metal2 to the switch source
    sink_sources = list(range(len(sink.stripes))) if dummy else sink.even()
    bottom_strap(canvas, sink, sink_sources, RAIL / 2, strap_high)
    y_nsink = HV_BOTTOM + 0.3
    nsink_x = [stripe_via(canvas, sink, i, y_nsink) for i in sink.odd()]
    nsink_x += [stripe_via(canvas, switch, i, y_nsink) for i in switch.odd()]
    canvas.box("Metal2", min(nsink_x) - CUT_PAD / 2, y_nsink - CUT_PAD / 2, max(nsink_x) + CUT_PAD / 2, y_nsink + CUT_PAD / 2)

    # cancel: every stripe on en_n
    bottom_strap(canvas, cancel, range(len(cancel.stripes)), strap_low, strap_high, x_from=hv.en_n_x - LINE / 2)

    # ncas: switch drain and cascode source
    cascode_sources = list(range(len(cascode.stripes))) if dummy else cascode.even()
    bottom_strap(canvas, switch, switch.even(), strap_low, strap_high)
    bottom_strap(canvas, cascode, cascode_sources, strap_low, strap_high, x_from=switch.stripes[0][0])

    # iout: cascode drain up the via stack
    iout_x = _centre(track["iout"])
    y_iout = HV_BOTTOM + 0.3
    iout_vias = [stripe_via(canvas, cascode, i, y_iout) for i in cascode.odd()]
    strap = iout_vias + [iout_x]
    canvas.box("Metal2", min(strap) - CUT_PAD / 2, y_iout - JOG / 2, max(strap) + CUT_PAD / 2, y_iout + JOG / 2)
    canvas.via("Via2", iout_x, y_iout)
    # The Metal3 pad is taller than the via pad to meet the 0.144 um2 minimum area (M3.d).
    canvas.box("Metal3", iout_x - CUT_PAD / 2, y_iout - 0.25, iout_x + CUT_PAD / 2, y_iout + 0.25)
    canvas.via("Via3", iout_x, y_iout)

    # gate strips
    return {d: gate_strip(canvas, d) for d in hv.devices}


def route_feeds(canvas, hv, strips, feeds, input_risers, track, dummy):
    """Bring en, en_n and ncas down to their hv devices through the jog rows, and the vbias and vcasc
    gate risers up to their tracks; returns the gate risers."""
    cancel, sink, switch, cascode = hv.devices
    strap_low = HV_BOTTOM - 0.44
    ncas_x = snap((switch.right + cascode.left) / 2)

    switch_strip, switch_xs = strips[switch]
    vss_b, vss_c = _centre(track["vss_b"]), _centre(track["vss_c"])
    fixed = [
        Segment("vss", SPINE / 2, 0, HEIGHT, SPINE / 2),
        Segment("en_n", hv.en_n_x, strap_low, strap_low),
        Segment("ncas", ncas_x, strap_low, strap_low),
        Segment("en", snap(switch_xs[len(switch_xs) // 2]), switch_strip[1], switch_strip[1]),
    ] + input_risers
    # Feeds from the logic come down to their jog row and must end clear of every hv device below them.
    blocks = [
        Segment(f"device{k}", (d.left + d.right) / 2, d.bottom, strips[d][0][3], (d.right - d.left) / 2)
        for k, d in enumerate(hv.devices)
    ]
    rows = [snap(track["vss_a"]["low"] - 0.21 - JOG / 2 - k * (JOG + 0.21)) for k in range(3)]
    hv_risers = {"en_n": fixed[1], "ncas": fixed[2], "en": fixed[3]}

    # jog rows
    choice = None
    for order in itertools.permutations(("en", "en_n", "ncas")):
        for net, row in zip(order, rows):
            feeds[net].y1 = row - CUT_PAD / 2
            hv_risers[net].y2 = row + CUT_PAD / 2
        if _clear(fixed + list(feeds.values())) and not any(f.clashes(b) for f in feeds.values() for b in blocks):
            choice = dict(zip(order, rows))
            break
    if choice is None:
        tall = max(hv.devices, key=lambda d: d.height)
        raise RouteError(
            f"the logic outputs cannot reach the hv devices past a {tall.height:.3g} um finger; "
            "shorten the fingers or raise the pitch"
        )
    for net, row in choice.items():
        feeds[net].y1 = row - CUT_PAD / 2
        hv_risers[net].y2 = row + CUT_PAD / 2
    taken = fixed + list(feeds.values())

    # vbias and vcasc risers
    names = {cancel: "cancel", sink: "sink", cascode: "cascode"}

    def pick(device, net, top):
        x1, y1, x2, _ = strips[device][0]
        middle = (x1 + x2) / 2
        places = [snap(x1 + LINE / 2 + k * GRID * 10) for k in range(int((x2 - x1 - LINE) / (GRID * 10)) + 1)]
        for x in sorted(places, key=lambda v: abs(v - middle)):
            segment = Segment(net, x, y1, top)
            if _clear(taken + [segment]):
                taken.append(segment)
                return segment
        raise RouteError(f"no clear place for the {net} riser above the {names[device]}; a logic output runs there")

    # Clearances are checked to the dummy's via positions, so both cells choose the same places.
    vbias_top = vss_b if dummy else _centre(track["vbias"])
    vcasc_top = vss_c if dummy else _centre(track["vcasc"])
    vbias_risers = [pick(d, "vbias", vss_b + CUT_PAD / 2) for d in (cancel, sink)]
    vcasc_riser = pick(cascode, "vcasc", vss_c + CUT_PAD / 2)

    for segment, target in [(s, vbias_top) for s in vbias_risers] + [(vcasc_riser, vcasc_top)]:
        riser(canvas, segment.x, segment.y1, target, segment.y1 + STRAP)
        canvas.via("Via1", segment.x, target)

    # feeds and jogs
    for net, row in choice.items():
        feed, low = feeds[net], hv_risers[net]
        riser(canvas, feed.x, row, feed.y2)
        riser(canvas, low.x, low.y1, row, low.y1 + STRAP)
        if abs(feed.x - low.x) < CUT_PAD + 0.22:
            canvas.box("Metal1", min(feed.x, low.x) - LINE / 2, row - CUT_PAD / 2, max(feed.x, low.x) + LINE / 2, row + CUT_PAD / 2)
            continue
        canvas.via("Via1", feed.x, row)
        canvas.via("Via1", low.x, row)
        canvas.box("Metal2", min(feed.x, low.x) - CUT_PAD / 2, row - JOG / 2, max(feed.x, low.x) + CUT_PAD / 2, row + JOG / 2)

    return vbias_risers + [vcasc_riser]


# SHIELD
def draw_shield(canvas, track, hv, risers):
    """The vss sheet on Metal3 over the hv row and the band, open beside the iout column."""
    import klayout.db as db

    d = canvas.layout.dbu
    iout = track["iout"]
    top = track["vss_a"]["low"]
    nearest = max(risers, key=lambda segment: segment.x)
    riser_edge = snap(nearest.x + LINE / 2 + PLATE_COVER)
    if max(riser_edge, snap(hv.cascode.gates[-1][1] + PLATE_COVER)) > iout["low"] + 1e-9:
        raise LayoutError(
            f"the iout column at x = {iout['low']:.2f} um comes within {PLATE_COVER} um of the cascode gates "
            f"or the {nearest.net} riser"
        )
    left_edge = min(NEXT_OPENING, snap(hv.cancel.left - PLATE_COVER))

    # Below the band the plate stops PLATE_COVER beyond the gate risers. It is open from there to the
    # right edge, over the cascode's fingers and along the left edge, where the next cell's iout column
    # runs, because plate edges close to the collector and plate over its drain strap load iout most.
    openings = (
        (riser_edge, 0, WIDTH, top),
        (hv.cascode.left, 0, WIDTH, hv.cascode.top),
        (0, 0, left_edge, top),
    )
    plate = db.Region(db.Box(0, round(PLATE_BOTTOM / d), round(WIDTH / d), round(track["shield"]["high"] / d)))
    for box in openings:
        plate -= db.Region(db.Box(*(round(snap(value) / d) for value in box)))
    canvas.region("Metal3", plate)


# PORTS
def draw_ports(canvas, track, dummy):
    if dummy:
        canvas.label("Metal2", "vss", 0, track["vss_b"]["low"], WIDTH, track["vss_b"]["high"])
        return
    for key in ("vbias", "vcasc", "row_n", "prev_n", "dvdd"):
        canvas.label("Metal2", key, 0, track[key]["low"], WIDTH, track[key]["high"])
    canvas.label("Metal2", "vss", 0, track["vss_b"]["low"], WIDTH, track["vss_b"]["high"])
    for key in ("iout", "col_n"):
        canvas.label("Metal4", key, track[key]["low"], 0, track[key]["high"], HEIGHT)
