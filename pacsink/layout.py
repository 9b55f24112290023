"""Unit-cell layout of CSDAC8 (icell and its row-end dummy), drawn with klayout.db."""

import argparse
import itertools
import os
import sys
from pathlib import Path

from pacsink import design

BUILD = design.ROOT / "build" / "gds"

# CELL PITCH
WIDTH = 20.0
HEIGHT = 20.0
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}

# RULE VALUES
CUT = 0.19  # Via1 to Via3
CUT_PAD = 0.29  # cut plus 0.05 endcap on every side
CONT = 0.16
M1_SPACE = 0.18
M1_WIDE_SPACE = 0.22
LINE = 0.2  # risers and feeds
STRAP = 0.26  # Metal1 straps over a row of contacts
JOG = 0.3  # Metal2 jogs
HV_BOTTOM = 1.3  # Activ bottom of every hv device

# HORIZONTAL TRACKS
# name, layer, width, space below
_ROW_TRACKS = (
    ("vss_a", 0.38, None),
    ("vbias", 0.5, 0.24),
    ("vss_b", 0.38, 0.24),
    ("vcasc", 0.38, 0.21),
    ("vss_c", 0.38, 0.21),
    ("row_n", 0.3, 0.21),
    ("prev_n", 0.3, 0.21),
    ("dvdd", 0.5, 0.24),
)
RAIL = 0.62  # vss Metal1 half rail at the top and bottom edge
SPINE = 0.4  # vss Metal1 column at the left edge
LV_ROOM = 1.6  # summed finger height of the logic PMOS and NMOS rows
LV_ABOVE_BAND = 0.7  # band top to the PMOS Activ
CHANNEL = 0.72  # PMOS Activ top to NMOS Activ bottom
LV_LEFT = 1.6
LV_SHIFT = 0.5
LV_SHIFTS = 8
PLATE_BOTTOM = 0.9  # Metal3 vss plate over the hv devices
PLATE_GAP = 0.3  # the plate's opening under iout stops this far below vss_a
COLUMN_WIDTH = {"iout": 0.2, "col_n": 0.3}


class LayoutError(design.DesignError):
    pass


class RouteError(LayoutError):
    pass


def snap(value):
    return round(value / GRID) * GRID


def tracks(width=None, height=None):
    """Lines that abut from cell to cell: layer, direction, and low and high edge in um across it.

    Every line spans the whole pitch along its direction. The vss plate on Metal3 is open for
    1 um around the iout column."""
    width = WIDTH if width is None else width
    height = HEIGHT if height is None else height
    band_top = height - 0.85 - LV_ROOM - CHANNEL - LV_ABOVE_BAND
    total = sum(w for _, w, _ in _ROW_TRACKS) + sum(s for _, _, s in _ROW_TRACKS if s)
    y = band_top - total
    result = {}
    for name, track_width, space in _ROW_TRACKS:
        if space:
            y += space
        result[name] = {"layer": "Metal2", "runs": "horizontal", "low": snap(y), "high": snap(y + track_width)}
        y += track_width
    result["shield"] = {"layer": "Metal3", "runs": "horizontal", "low": result["vss_a"]["low"], "high": result["vss_c"]["high"]}
    result["plate"] = {"layer": "Metal3", "runs": "horizontal", "low": PLATE_BOTTOM, "high": result["vss_a"]["low"]}
    result["vss_bottom"] = {"layer": "Metal1", "runs": "horizontal", "low": 0.0, "high": RAIL}
    result["vss_top"] = {"layer": "Metal1", "runs": "horizontal", "low": snap(height - RAIL), "high": height}
    result["vss_spine"] = {"layer": "Metal1", "runs": "vertical", "low": 0.0, "high": SPINE}
    iout = snap(width - 0.95)
    col = snap(LV_LEFT + 2.3)
    for name, x in (("iout", iout), ("col_n", col)):
        half = COLUMN_WIDTH[name] / 2
        result[name] = {"layer": "Metal4", "runs": "vertical", "low": snap(x - half), "high": snap(x + half)}
    return result


def _centre(track):
    return (track["low"] + track["high"]) / 2


# KIT PCELLS
def _load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; the SG13_dev PCells cannot be loaded")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for entry in (base / "pycell4klayout-api" / "source" / "python", base):
        if not entry.is_dir():
            raise LayoutError(f"{entry}: kit PCell library not found")
        if str(entry) not in sys.path:
            sys.path.insert(0, str(entry))
    import klayout.db  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401


def _um(value):
    return f"{value:.6g}u"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        import klayout.db as db

        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        d = self.layout.dbu
        shape = db.Box(round(snap(x1) / d), round(snap(y1) / d), round(snap(x2) / d), round(snap(y2) / d))
        if shape.width() > 0 and shape.height() > 0:
            self.cell.shapes(self.index[layer]).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cut, x, y):
        lower, upper = VIA_METALS[cut]
        self.square(cut, x, y, CUT)
        self.square(lower, x, y, CUT_PAD)
        self.square(upper, x, y, CUT_PAD)

    def label(self, layer, name, x1, y1, x2, y2):
        import klayout.db as db

        number, _ = LAYERS[layer]
        d = self.layout.dbu
        pin = self.layout.layer(number, PIN_DATATYPE)
        text = self.layout.layer(number, TEXT_DATATYPE)
        self.cell.shapes(pin).insert(db.Box(round(x1 / d), round(y1 / d), round(x2 / d), round(y2 / d)))
        at = db.Trans(round((x1 + x2) / 2 / d), round((y1 + y2) / 2 / d))
        self.cell.shapes(text).insert(db.Text(name, at))


class Device:
    """A placed SG13_dev MOS PCell; x and y give the lower-left corner of its Activ."""

    def __init__(self, canvas, kind, size, x, y):
        import klayout.db as db

        params = {"w": _um(size["w_um"]), "l": _um(size["l_um"]), "ng": str(int(size["ng"]))}
        layout = canvas.layout
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise LayoutError(f"kit PCell {kind} could not be created")
        d = layout.dbu

        def merged(name):
            region = db.Region(pcell.begin_shapes_rec(canvas.index[name])).merged()
            return sorted((box.left * d, box.bottom * d, box.right * d, box.top * d) for box in (p.bbox() for p in region.each()))

        activ = merged("Activ")
        if len(activ) != 1:
            raise LayoutError(f"{kind} {params}: the PCell drew {len(activ)} Activ areas")
        ax1, ay1, ax2, ay2 = activ[0]
        dx, dy = snap(x - ax1), snap(y - ay1)
        layout_trans = db.Trans(round(dx / d), round(dy / d))
        canvas.cell.insert(db.CellInstArray(pcell.cell_index(), layout_trans))
        self.left, self.bottom = ax1 + dx, ay1 + dy
        self.right, self.top = ax2 + dx, ay2 + dy
        self.stripes = [(x1 + dx, x2 + dx) for x1, _, x2, _ in merged("Metal1")]
        self.gates = [(x1 + dx, x2 + dx) for x1, _, x2, _ in merged("GatPoly")]
        fingers = int(size["ng"])
        if len(self.stripes) != fingers + 1 or len(self.gates) != fingers:
            raise LayoutError(
                f"{kind} {params}: the PCell drew {len(self.gates)} gates and {len(self.stripes)} source/drain stripes "
                f"(finger width {size['w_um'] / fingers:.3g} um); choose a finger width the kit can contact"
            )

    @property
    def height(self):
        return self.top - self.bottom

    def stripe_centre(self, index):
        x1, x2 = self.stripes[index]
        return (x1 + x2) / 2

    def gate_centre(self, index):
        x1, x2 = self.gates[index]
        return (x1 + x2) / 2

    def even(self):
        return list(range(0, len(self.stripes), 2))

    def odd(self):
        return list(range(1, len(self.stripes), 2))


HV_ROW = ("cancel", "sink", "switch", "cascode")
HV_GAPS = {"cascode": 0.7, "switch": 0.6, "sink": 0.5}  # Activ gap to the next device on the left
FINGER_MIN = 0.6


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


def _activ_width(size):
    return 0.3 + int(size["ng"]) * (size["l_um"] + 0.38)


def _finger(size):
    return size["w_um"] / int(size["ng"])


# HV DEVICE WIRING
def gate_strip(canvas, device):
    """Poly strip with contacts above the fingers; returns the Metal1 strip as (x1, y1, x2, y2)."""
    y0 = device.top + 0.16
    canvas.box("GatPoly", device.gates[0][0], y0, device.gates[-1][1], y0 + 0.30)
    xs = []
    for x1, x2 in device.gates:
        room = (x2 - x1) - 0.14
        count = max(1, int((room - CONT) / 0.36) + 1)
        start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            xc = start + k * 0.36
            canvas.square("Cont", xc, y0 + 0.15, CONT)
            xs.append(xc)
    strip = (min(xs) - CONT / 2 - 0.05, y0 + 0.02, max(xs) + CONT / 2 + 0.05, y0 + 0.28)
    canvas.box("Metal1", *strip)
    return strip, xs


def bottom_strap(canvas, device, indices, y1, y2, x_from=None):
    for index in indices:
        x1, x2 = device.stripes[index]
        canvas.box("Metal1", x1, y1, x2, device.bottom)
    left = min(device.stripes[i][0] for i in indices)
    right = max(device.stripes[i][1] for i in indices)
    if x_from is not None:
        left = min(left, x_from)
    canvas.box("Metal1", left, y1, right, y2)


def stripe_via(canvas, device, index, y):
    xc = device.stripe_centre(index)
    canvas.box("Metal1", xc - 0.13, y - 0.18, xc + 0.13, y + 0.18)
    canvas.via("Via1", xc, y)
    return xc


def riser(canvas, x, y1, y2, start=None):
    """Metal1 line from y1 to a via pad at y2; start is the top of the strap it leaves."""
    width = LINE
    if start is not None and y2 - CUT_PAD / 2 - start < M1_SPACE:
        width = CUT_PAD  # a narrow neck between strap and pad would leave a notch
    canvas.box("Metal1", x - width / 2, y1, x + width / 2, y2)


class Segment:
    def __init__(self, net, x, y1, y2, half=CUT_PAD / 2):
        self.net, self.x, self.y1, self.y2, self.half = net, x, min(y1, y2), max(y1, y2), half

    def clashes(self, other):
        if self.net == other.net:
            return False
        if self.y1 >= other.y2 + M1_SPACE or other.y1 >= self.y2 + M1_SPACE:
            return False
        return abs(self.x - other.x) < self.half + other.half + M1_SPACE


def _clear(segments):
    return not any(a.clashes(b) for a, b in itertools.combinations(segments, 2))


# LOGIC AND PULL-UP
class Logic:
    """The OAI21, the inverter and the cascode pull-up above the band, with the n-well tie."""

    def __init__(self, canvas, cell, track, dummy, left):
        self.canvas = canvas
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

        pitch = max(_activ_width(n_size), _activ_width(p_size)) + 0.21
        y_mid = snap(band_top + LV_ABOVE_BAND + p_height / 2)
        x = left
        self.p = []
        for k in range(4):
            centre = x + pitch * k + pitch / 2
            self.p.append(Device(canvas, "pmos", p_size, centre - _activ_width(p_size) / 2, snap(y_mid - _finger(p_size) / 2)))
        gate_e = self.p[3].gate_centre(0) + _activ_width(p_size) / 2 + 0.21 + _activ_width(u_size) / 2
        self.pullup = Device(canvas, "pmos", u_size, gate_e - _activ_width(u_size) / 2, snap(y_mid - _finger(u_size) / 2))
        p_top = max(d.top for d in self.p + [self.pullup])
        p_bottom = self.p[0].bottom
        n_bottom = snap(p_top + CHANNEL)
        self.n = [
            Device(canvas, "nmos", n_size, p.gate_centre(0) - _activ_width(n_size) / 2, n_bottom) for p in self.p
        ]
        y_chan = snap((p_top + n_bottom) / 2)
        y_nmid = snap(n_bottom + _finger(n_size) / 2)
        self.y_mid, self.y_chan, self.p_bottom = y_mid, y_chan, p_bottom
        gates = [p.gate_centre(0) for p in self.p]
        p1, p2, p3, p4 = self.p
        n1, n2, n3, n4 = self.n
        pu = self.pullup
        if n4.top > HEIGHT - 0.85 + 1e-9:
            raise LayoutError("logic rows do not fit under the top vss rail")

        # gate poly between the rows, pull-up gate joined to the inverter's
        # Each link is as wide as the wider finger and stops short of both Activ edges, which avoids poly notches.
        poly_half = max(n_size["l_um"], p_size["l_um"]) / 2
        for gate, p in zip(gates, self.p):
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
        self.en_feed = snap((s(p1, 1)[1] + s(p2, 0)[0]) / 2)
        self.en_feed_top = p1.bottom

        # en_n: inverter drains
        canvas.box("Metal1", min(s(p4, 1)[0], s(n4, 1)[0]), p4.bottom, max(s(p4, 1)[1], s(n4, 1)[1]), n4.bottom)
        self.en_n_feed = p4.stripe_centre(1)
        self.en_n_feed_top = p4.bottom

        # ncas: pull-up drain
        self.ncas_feed = pu.stripe_centre(1)
        self.ncas_feed_top = pu.bottom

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

        # n-well tie and dvdd bar
        tap_left = pu.right + 0.8
        tap_bottom = snap(min(y_mid, n_bottom - 0.31 - 0.74) - 0.5)
        if y_mid - (tap_bottom + 0.5) > 0.3:
            raise LayoutError("the n-well tie does not fit beside the logic PMOS")
        _tap(canvas, "ntap1", tap_left, tap_bottom, 1.0, 1.0)
        for device, index in ((p1, 0), (p3, 1), (p4, 0), (pu, 0)):
            stripe_via(canvas, device, index, y_mid)
        canvas.via("Via1", tap_left + 0.5, y_mid)
        bar_left = SPINE / 2 - CUT_PAD / 2
        canvas.box("Metal2", bar_left, y_mid - 0.15, tap_left + 0.5 + CUT_PAD / 2, y_mid + 0.15)
        well_bottom = min(p_bottom - 0.31, tap_bottom - 0.24)
        well_top = max(p_top + 0.31, tap_bottom + 1.24)
        if well_top > n_bottom - 0.31 + 1e-9:
            raise LayoutError("the n-well tie does not fit beside the logic PMOS")
        canvas.box("NWell", p1.left - 0.31, well_bottom, tap_left + 1.24, well_top)
        if dummy:
            canvas.via("Via1", SPINE / 2, y_mid)
        else:
            canvas.box("Metal2", tap_left + 0.2, track["dvdd"]["low"] + 0.05, tap_left + 0.8, y_mid)

        # row_n and prev_n inputs below the PMOS row, col_n through the via stack
        pad_y = p_bottom - 0.33
        self.input_risers = []
        for gate, net in ((gates[0], "row_n"), (gates[1], "prev_n")):
            self._gate_pad(gate, pad_y)
            target = "vss_c" if dummy else net
            y_via = _centre(track[target])
            riser(canvas, gate, y_via, pad_y)
            canvas.via("Via1", gate, y_via)
            self.input_risers.append(Segment(net, gate, _centre(track["vss_c"]) - CUT_PAD / 2, pad_y))
        self._gate_pad(gates[2], pad_y)
        x_stack = snap(gates[2] - pitch / 2)
        canvas.box("Metal1", x_stack - CUT_PAD / 2, pad_y - 0.13, gates[2], pad_y + 0.13)
        canvas.via("Via1", x_stack, pad_y)
        canvas.box("Metal2", x_stack - 0.3, pad_y - CUT_PAD / 2, x_stack + 0.3, pad_y + CUT_PAD / 2)
        canvas.via("Via2", x_stack, pad_y)
        col = _centre(track["col_n"])
        canvas.box("Metal3", min(x_stack, col) - 0.3, pad_y - CUT_PAD / 2, max(x_stack, col) + 0.3, pad_y + CUT_PAD / 2)
        canvas.via("Via3", col, pad_y)
        if pad_y - CUT_PAD / 2 < track["dvdd"]["high"] + 0.21 - 1e-9:
            raise LayoutError("the col_n via stack does not fit between the dvdd track and the logic")

        if dummy:
            canvas.box("GatPoly", gates[0] - 0.15, pad_y - 0.15, gates[2] + 0.15, pad_y + 0.15)
            for device in (n1, n2, n4, p3, pu):
                canvas.box("Metal1", device.stripes[0][0], device.bottom, device.stripes[1][1], device.top)

    def _gate_pad(self, x, y):
        canvas = self.canvas
        canvas.square("GatPoly", x, y, 0.3)
        canvas.square("Cont", x, y, CONT)
        canvas.box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def _tap(canvas, kind, x, y, w, l):
    import klayout.db as db

    layout = canvas.layout
    pcell = layout.create_cell(kind, "SG13_dev", {"w": _um(w), "l": _um(l)})
    if pcell is None:
        raise LayoutError(f"kit PCell {kind} could not be created")
    d = layout.dbu
    activ = db.Region(pcell.begin_shapes_rec(canvas.index["Activ"])).bbox()
    trans = db.Trans(round(snap(x) / d) - activ.left, round(snap(y) / d) - activ.bottom)
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
    return pcell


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


def _draw(layout, cell, point, dummy, lv_left):
    import klayout.db as db

    cell_sizes = point["icell"]
    canvas = Canvas(layout, cell)
    track = tracks()

    # RAILS, SPINE, TIES
    canvas.box("Metal1", 0, 0, WIDTH, RAIL)
    canvas.box("Metal1", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    canvas.box("Metal1", 0, 0, SPINE, HEIGHT)
    _tap(canvas, "ptap1", 0.4, 0.2, WIDTH - 0.8, 0.3)
    _tap(canvas, "ptap1", 0.4, HEIGHT - 0.5, WIDTH - 0.8, 0.3)

    # BAND
    for key, spec in track.items():
        if spec["layer"] == "Metal2":
            canvas.box("Metal2", 0, spec["low"], WIDTH, spec["high"])
    for key in ("vss_a", "vss_b", "vss_c"):
        canvas.via("Via1", SPINE / 2, _centre(track[key]))
        for k in range(int((WIDTH - 1.0) / 1.6) + 1):
            canvas.via("Via2", 0.5 + k * 1.6, _centre(track[key]))

    # LOGIC
    logic = Logic(canvas, cell_sizes, track, dummy, lv_left)

    # HV DEVICES
    sizes = {name: cell_sizes[name] for name in HV_ROW}
    fit = hv_fit(cell_sizes)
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
    x_cancel, x_sink, x_switch, x_cascode = x["cancel"], x["sink"], x["switch"], x["cascode"]
    en_n_x = snap(x_cancel - 0.5)

    cancel = Device(canvas, "nmosHV", sizes["cancel"], x_cancel, HV_BOTTOM)
    sink = Device(canvas, "nmosHV", sizes["sink"], x_sink, HV_BOTTOM)
    switch = Device(canvas, "nmosHV", sizes["switch"], x_switch, HV_BOTTOM)
    cascode = Device(canvas, "nmosHV", sizes["cascode"], x_cascode, HV_BOTTOM)
    hv = (cancel, sink, switch, cascode)
    canvas.box("ThickGateOx", 0, HV_BOTTOM - 0.52, WIDTH, max(d.top for d in hv) + 0.6)

    strap_low, strap_high = HV_BOTTOM - 0.44, HV_BOTTOM - 0.18

    # sink source to the rail, drain on Metal2 to the switch source
    sink_sources = list(range(len(sink.stripes))) if dummy else sink.even()
    bottom_strap(canvas, sink, sink_sources, RAIL / 2, strap_high)
    y_nsink = HV_BOTTOM + 0.3
    nsink_x = [stripe_via(canvas, sink, i, y_nsink) for i in sink.odd()]
    nsink_x += [stripe_via(canvas, switch, i, y_nsink) for i in switch.odd()]
    canvas.box("Metal2", min(nsink_x) - CUT_PAD / 2, y_nsink - CUT_PAD / 2, max(nsink_x) + CUT_PAD / 2, y_nsink + CUT_PAD / 2)

    # cancel: every stripe on en_n
    bottom_strap(canvas, cancel, range(len(cancel.stripes)), strap_low, strap_high, x_from=en_n_x - LINE / 2)

    # ncas: switch drain and cascode source
    cascode_sources = list(range(len(cascode.stripes))) if dummy else cascode.even()
    bottom_strap(canvas, switch, switch.even(), strap_low, strap_high)
    bottom_strap(canvas, cascode, cascode_sources, strap_low, strap_high, x_from=switch.stripes[0][0])
    ncas_x = snap((switch.right + cascode.left) / 2)

    # iout: cascode drain up the via stack
    iout_x = _centre(track["iout"])
    y_iout = HV_BOTTOM + 0.3
    iout_vias = [stripe_via(canvas, cascode, i, y_iout) for i in cascode.odd()]
    canvas.box(
        "Metal2", min(iout_vias + [iout_x]) - CUT_PAD / 2, y_iout - 0.25, max(iout_vias + [iout_x]) + CUT_PAD / 2, y_iout + 0.25
    )
    canvas.via("Via2", iout_x, y_iout)
    canvas.box("Metal3", iout_x - CUT_PAD / 2, y_iout - 0.25, iout_x + CUT_PAD / 2, y_iout + 0.25)
    canvas.via("Via3", iout_x, y_iout)
    # The plate stops short of the iout column outside the band, to keep the collector's capacitance down.
    hole = (iout_x - 0.5, 0, iout_x + 0.5, track["vss_a"]["low"] - PLATE_GAP)

    # gate strips
    strips = {d: gate_strip(canvas, d) for d in hv}

    # risers and feeds
    switch_strip, switch_xs = strips[switch]
    vss_b, vss_c = _centre(track["vss_b"]), _centre(track["vss_c"])
    fixed = [
        Segment("vss", SPINE / 2, 0, HEIGHT, SPINE / 2),
        Segment("en_n", en_n_x, strap_low, strap_low),
        Segment("ncas", ncas_x, strap_low, strap_low),
        Segment("en", snap(switch_xs[len(switch_xs) // 2]), switch_strip[1], switch_strip[1]),
    ] + logic.input_risers
    feeds = {
        "en": Segment("en", logic.en_feed, 0, logic.en_feed_top, LINE / 2),
        "en_n": Segment("en_n", logic.en_n_feed, 0, logic.en_n_feed_top, LINE / 2),
        "ncas": Segment("ncas", logic.ncas_feed, 0, logic.ncas_feed_top, LINE / 2),
    }
    # Feeds from the logic come down to their jog row and must end clear of every hv device below them.
    blocks = [Segment(f"device{k}", (d.left + d.right) / 2, d.bottom, strips[d][0][3], (d.right - d.left) / 2) for k, d in enumerate(hv)]
    rows = [snap(track["vss_a"]["low"] - 0.21 - JOG / 2 - k * (JOG + 0.21)) for k in range(3)]
    hv_risers = {"en_n": fixed[1], "ncas": fixed[2], "en": fixed[3]}

    choice = None
    for order in itertools.permutations(("en", "en_n", "ncas")):
        for net, row in zip(order, rows):
            feeds[net].y1 = row - CUT_PAD / 2
            hv_risers[net].y2 = row + CUT_PAD / 2
        if _clear(fixed + list(feeds.values())) and not any(f.clashes(b) for f in feeds.values() for b in blocks):
            choice = dict(zip(order, rows))
            break
    if choice is None:
        tall = max(hv, key=lambda d: d.height)
        raise RouteError(
            f"the logic outputs cannot reach the hv devices past a {tall.height:.3g} um finger; "
            "shorten the fingers or raise the pitch"
        )
    for net, row in choice.items():
        feeds[net].y1 = row - CUT_PAD / 2
        hv_risers[net].y2 = row + CUT_PAD / 2
    taken = fixed + list(feeds.values())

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
    names = {cancel: "cancel", sink: "sink", cascode: "cascode"}
    vbias_risers = [pick(d, "vbias", vss_b + CUT_PAD / 2) for d in (cancel, sink)]
    vcasc_riser = pick(cascode, "vcasc", vss_c + CUT_PAD / 2)

    for segment, target in [(s, vbias_top) for s in vbias_risers] + [(vcasc_riser, vcasc_top)]:
        riser(canvas, segment.x, segment.y1, target, segment.y1 + STRAP)
        canvas.via("Via1", segment.x, target)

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

    # SHIELD
    plate = db.Region(db.Box(0, round(PLATE_BOTTOM / layout.dbu), round(WIDTH / layout.dbu), round(track["shield"]["high"] / layout.dbu)))
    d = layout.dbu
    plate -= db.Region(db.Box(*(round(snap(v) / d) for v in hole)))
    canvas.region("Metal3", plate)

    # COLUMNS
    for key in ("iout", "col_n"):
        canvas.box("Metal4", track[key]["low"], 0, track[key]["high"], HEIGHT)

    # PORTS
    if dummy:
        canvas.label("Metal2", "vss", 0, track["vss_b"]["low"], WIDTH, track["vss_b"]["high"])
    else:
        for key in ("vbias", "vcasc", "row_n", "prev_n", "dvdd"):
            canvas.label("Metal2", key, 0, track[key]["low"], WIDTH, track[key]["high"])
        canvas.label("Metal2", "vss", 0, track["vss_b"]["low"], WIDTH, track["vss_b"]["high"])
        for key in ("iout", "col_n"):
            canvas.label("Metal4", key, track[key]["low"], 0, track[key]["high"], HEIGHT)
    return cell


def build(point, out_dir=BUILD):
    _load_kit()
    import klayout.db as db

    drawn = []
    for name, dummy in (("icell", False), ("icell_dummy", True)):
        cells = db.Layout()
        cells.dbu = 0.001
        top = draw(cells, name, point, dummy)
        cells.cleanup([top.cell_index()])
        drawn.append((name, cells))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    written = []
    for name, cells in drawn:
        target = out_dir / f"{name}.gds"
        cells.write(str(target), options)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink layout")
    parser.add_argument("--design", default=str(design.DESIGN_FILE))
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        point = design.load(args.design)
        for target in build(point, args.out):
            print(f"layout: {target}")
    except design.DesignError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
