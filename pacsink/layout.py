"""Pitch, rules, track plan and drawing primitives shared by the cell layouts of CSDAC8, drawn with klayout.db."""

import argparse
import itertools
import os
import sys
from pathlib import Path

from pacsink import cells, design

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
PLATE_BOTTOM = 0.9  # Metal3 vss plate over the hv devices
COLUMN_WIDTH = {"iout": 0.2, "col_n": 0.3}


class LayoutError(design.DesignError):
    pass


class RouteError(LayoutError):
    pass


def snap(value):
    return round(value / GRID) * GRID


def tracks(width=None, height=None):
    """Lines that abut from cell to cell: layer, direction, and low and high edge in um across it.

    Every line spans the whole pitch along its direction. The vss plate on Metal3 below the band
    stops short of both side edges, so it is drawn by the cell and not listed here."""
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
    result["vss_bottom"] = {"layer": "Metal1", "runs": "horizontal", "low": 0.0, "high": RAIL}
    result["vss_top"] = {"layer": "Metal1", "runs": "horizontal", "low": snap(height - RAIL), "high": height}
    result["vss_spine"] = {"layer": "Metal1", "runs": "vertical", "low": 0.0, "high": SPINE}
    iout = snap(width - 0.7)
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


# TIES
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


# BUILD
def build(point, out_dir=BUILD):
    _load_kit()
    import klayout.db as db

    drawn = []
    for name, cell in cells.registry().items():
        sheet = db.Layout()
        sheet.dbu = 0.001
        top = cell.draw(sheet, point)
        sheet.cleanup([top.cell_index()])
        drawn.append((name, sheet))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False  # the same design point gives the same bytes
    written = []
    for name, sheet in drawn:
        target = out_dir / f"{name}.gds"
        sheet.write(str(target), options)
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
