"""Row placement and channel routing of flat analog blocks from a SPICE subcircuit and kit PCells."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from pacsink.layout import CUT, CUT_PAD, LAYERS, Canvas, LayoutError, _load_kit, _um, snap


class NetlistError(LayoutError):
    pass


class PlacementError(LayoutError):
    pass


# NETLIST
MODELS = {
    "sg13_hv_nmos": ("nmosHV", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("pmosHV", ("d", "g", "s", "b")),
    "sg13_lv_nmos": ("nmos", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("pmos", ("d", "g", "s", "b")),
    "npn13G2": ("npn13G2", ("c", "b", "e", "bn")),
    "rppd": ("rppd", ("1", "2", "bn")),
    "cap_cmim": ("cmim", ("PLUS", "MINUS")),
}
REQUIRED = {
    "nmosHV": ("w", "l"),
    "pmosHV": ("w", "l"),
    "nmos": ("w", "l"),
    "pmos": ("w", "l"),
    "npn13G2": (),
    "rppd": ("w", "l"),
    "cmim": ("w", "l"),
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


@dataclass
class Element:
    name: str
    model: str
    nets: dict
    params: dict
    line: int
    kind: str = ""  # PCell name, or the sub-cell's name

    @property
    def multiplier(self):
        return int(self.params.get("m", 1))

    def um(self, key):
        return self.params[key] * 1e6


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: dict

    def nets(self):
        found = {}
        for element in self.elements.values():
            for terminal, net in element.nets.items():
                found.setdefault(net, []).append((element.name, terminal))
        return found


def _logical_lines(text):
    number, pending, start = 0, None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with no line before it")
            pending += " " + line.lstrip()[1:]
            continue
        if pending is not None:
            yield start, pending
        pending, start = line.strip(), number
    if pending is not None:
        yield start, pending


def parse(text, subcells=None, name=None):
    """Read one subcircuit; subcells maps the names of known sub-cells to their port lists."""
    subcells = subcells or {}
    circuits = []
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subcircuit(words[1], ports, {})
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            circuits.append(current)
            current = None
        elif head in (".end", ".global"):
            continue
        elif head.startswith("."):
            raise NetlistError(f"line {number}: {words[0]} is not read; give the block as one flat subcircuit")
        elif current is None:
            raise NetlistError(f"line {number}: device outside a subcircuit")
        else:
            element = _element(number, words, subcells)
            if element.name in current.elements:
                raise NetlistError(f"line {number}: {element.name} is defined twice")
            current.elements[element.name] = element
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    if name is not None:
        circuits = [c for c in circuits if c.name == name]
    if len(circuits) != 1:
        raise NetlistError(f"expected one subcircuit{' named ' + name if name else ''}, found {len(circuits)}")
    circuit = circuits[0]
    if not circuit.elements:
        raise NetlistError(f"subcircuit {circuit.name} holds no device")
    used = circuit.nets()
    for port in circuit.ports:
        if port not in used:
            raise NetlistError(f"port {port} of {circuit.name} reaches no device terminal")
    return circuit


def _element(number, words, subcells):
    name = words[0]
    if name[0].upper() != "X":
        raise NetlistError(f"line {number}: {name} is not an X instance; the kit's devices are subcircuits")
    positional = [w for w in words[1:] if "=" not in w]
    keywords = [w for w in words[1:] if "=" in w]
    if words[1:] != positional + keywords:
        raise NetlistError(f"line {number}: {name} has a parameter before its model")
    if not positional:
        raise NetlistError(f"line {number}: {name} has no model")
    model, nets = positional[-1], positional[:-1]
    if model in MODELS:
        kind, terminals = MODELS[model]
    elif model in subcells:
        kind, terminals = model, tuple(subcells[model])
    else:
        raise NetlistError(f"line {number}: {name} uses {model}, which is neither a kit device nor a known sub-cell")
    if len(nets) != len(terminals):
        raise NetlistError(
            f"line {number}: {name} ({model}) has {len(nets)} nets, expected {len(terminals)} ({' '.join(terminals)})"
        )
    params = {}
    for word in keywords:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"line {number}: {name}: garbled parameter {word!r}")
        try:
            params[key] = value(text)
        except ValueError:
            raise NetlistError(f"line {number}: {name}: {key}={text} is not a number") from None
    for key in REQUIRED.get(kind, ()):
        if key not in params:
            raise NetlistError(f"line {number}: {name} ({model}) needs {key}=")
    multiplier = params.get("m", 1)
    if multiplier < 1 or multiplier != int(multiplier):
        raise NetlistError(f"line {number}: {name}: m={multiplier} is not a positive integer")
    return Element(name, model, dict(zip(terminals, nets)), params, number, kind)


# COMMON CENTROID
def common_centroid(groups, rows, columns):
    """Spread the units of each group over a rows x columns array so that every group's centroid
    is the array's centre; returns the array as rows of names, bottom row first, None where empty."""
    counts = {name: int(count) for name, count in groups.items()}
    if any(count < 1 for count in counts.values()):
        raise PlacementError(f"every group needs at least one unit: {counts}")
    slots = rows * columns
    total = sum(counts.values())
    if total > slots:
        raise PlacementError(f"{total} units do not fit a {rows} x {columns} array")
    if slots > total:
        counts[None] = slots - total
    odd = [name for name, count in counts.items() if count % 2]
    has_centre = slots % 2 == 1
    if len(odd) > (1 if has_centre else 0):
        named = ", ".join(str(name) for name in odd)
        raise PlacementError(
            f"groups {named} have odd unit counts; a {rows} x {columns} array can centre "
            f"{'one' if has_centre else 'none'} of them"
        )

    grid = [[None] * columns for _ in range(rows)]
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    remaining = dict(counts)
    if has_centre:
        owner = odd[0] if odd else None
        grid[rows // 2][columns // 2] = owner
        remaining[owner] -= 1

    # Pairs mirror through the centre; taking them from the centre outwards in a round robin
    # weighted by what each group still needs interleaves the groups.
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                pairs.append(((row, column), mirror))
    pairs.sort(key=lambda pair: (abs(pair[0][0] - centre_row) + abs(pair[0][1] - centre_column), pair[0]))
    need = {name: remaining[name] // 2 for name in remaining}
    share = {name: need[name] / max(1, len(pairs)) for name in need}
    credit = {name: 0.0 for name in need}
    for first, second in pairs:
        for name in credit:
            if need[name]:
                credit[name] += share[name]
        name = max((n for n in need if need[n]), key=lambda n: (credit[n], need[n], str(n)))
        credit[name] -= 1.0
        need[name] -= 1
        grid[first[0]][first[1]] = name
        grid[second[0]][second[1]] = name
    return grid


def interdigitate(groups, length=None):
    """One row of units with every group's centroid at the row's centre."""
    total = sum(groups.values())
    return common_centroid(groups, 1, length or total)[0]


def spread(groups):
    """One row with the units of every group spaced as evenly as their counts allow. Unlike
    interdigitate, any number of groups may have odd counts, and a centroid may then miss the
    row's centre by up to half a unit."""
    total = sum(groups.values())
    wanted = sorted(((k + 0.5) * total / count, name) for name, count in groups.items() for k in range(int(count)))
    return [name for _, name in wanted]


def centroid(grid, name):
    spots = [(row, column) for row, line in enumerate(grid) for column, owner in enumerate(line) if owner == name]
    return (sum(r for r, _ in spots) / len(spots), sum(c for _, c in spots) / len(spots))


# PLAN
@dataclass
class Dummy:
    like: str  # a device of the netlist whose size it copies
    net: str  # every terminal of the dummy


@dataclass
class Row:
    units: list  # device names, one per unit, Dummy, or None for an empty slot
    gap: float = 0.0  # extra room between units


@dataclass
class Plan:
    rows: list  # bottom row first
    substrate: str = "vss"
    wide: dict = field(default_factory=dict)  # net to track width, the supplies
    quiet: tuple = ()  # kept next to the substrate net, away from noisy
    noisy: tuple = ()
    guarded: tuple = ()  # fenced off by the substrate net from every quiet and other net


# LAYERS AND RULES
EXTRA_LAYERS = {
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
NUMBERS = {name: spec[0] for name, spec in {**LAYERS, **EXTRA_LAYERS}.items()}
NUMBERS.update({"pSD": 14, "EXTBlock": 111, "PolyRes": 128})
TRACK = 0.3  # Metal3 track of a signal net
TRACK_SPACE = 0.3
STUB = CUT_PAD  # Metal2 and Metal4 stubs are as wide as their via pads
TRUNK = 0.4
TRUNK_SPACE = 0.4
SHIELD = "substrate shield"  # the track and trunk of the substrate net beside the guarded nets
TIE_GAP = 1.0  # tie strip to the devices above it
TIE_HEIGHT = {"ptap1": 0.5, "ntap1": 1.0}  # an ntap1 under 1 um fails NBL.a
ROW_TOP = 0.8
CHANNEL_MARGIN = 0.6
MIN_CHANNEL = 2.0  # keeps n-wells of different rows 1.8 um apart (NW.b1)
UNIT_GAP = 0.3
NPN_GAP = 0.4  # pSD of neighbouring npn13G2 either merges or keeps 0.31 um (pSD.b)
TIE_SLOT = 1.6
LENGTH_GRID = 0.01  # rppd lengths; the PCell centres its body, so a finer length draws off the 5 nm grid
TIE_INSET = 0.7  # keeps the ntap1 0.62 um inside the row's n-well (NW.e1)
LATCHUP_REACH = 18.0  # a taller MOS row gets a second tie strip above it (LU.a, 20 um)


@dataclass
class Exit:
    net: str
    x: float
    top: float  # the stub runs down from here to the channel
    layer: str = "Metal2"


@dataclass
class Placed:
    name: str
    kind: str
    left: float
    right: float
    bottom: float
    top: float
    exits: list


# DEVICE DRAWING
class Drawer:
    def __init__(self, layout, cell, subcells):
        self.layout = layout
        self.canvas = Canvas(layout, cell)
        for name, spec in EXTRA_LAYERS.items():
            self.canvas.index[name] = layout.layer(*spec)
        self.subcells = subcells
        self.imported = {}

    def pcell(self, kind, params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"kit PCell {kind} {params} could not be created")
        return cell

    def shapes(self, cell, layer, datatype=0):
        import klayout.db as db

        index = self.layout.layer(NUMBERS.get(layer, layer), datatype)
        d = self.layout.dbu
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted(
            ((b.left * d, b.bottom * d, b.right * d, b.top * d) for b in (p.bbox() for p in region.each())),
            key=lambda box: (box[1], box[0]),
        )

    def bbox(self, cell, layer):
        boxes = self.shapes(cell, layer)
        if not boxes:
            raise LayoutError(f"{cell.name} draws no {layer}")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def insert(self, cell, dx, dy):
        import klayout.db as db

        d = self.layout.dbu
        self.canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(snap(dx) / d), round(snap(dy) / d))))

    def draw(self, unit, left, bottom):
        kind = unit.kind
        if kind in ("nmos", "pmos", "nmosHV", "pmosHV"):
            return self.mos(unit, left, bottom)
        if kind == "npn13G2":
            return self.npn(unit, left, bottom)
        if kind == "rppd":
            return self.resistor(unit, left, bottom)
        if kind == "cmim":
            return self.mim(unit, left, bottom)
        return self.subcell(unit, left, bottom)

    def aside(self, drawing):
        """Run drawing into a scratch cell that is thrown away, and return its result."""
        keep = self.canvas.cell
        scratch = self.layout.create_cell("scratch")
        self.canvas.cell = scratch
        try:
            return drawing()
        finally:
            self.canvas.cell = keep
            self.layout.delete_cell(scratch.cell_index())

    def width(self, unit):
        """Footprint width of a unit."""
        placed = self.aside(lambda: self.draw(unit, 0.0, 0.0))
        return placed.right - placed.left

    def row(self, line, left, bottom, gap):
        """Units left to right from left, with an empty slot as wide as the first unit."""
        cursor = left
        blank = None
        placed = []
        for unit in line:
            if unit is None:
                if blank is None:
                    blank = self.width(next(u for u in line if u is not None))
                cursor += blank + gap
                continue
            item = self.draw(unit, cursor, bottom)
            placed.append(item)
            cursor = item.right + gap
        return placed

    # MOS
    def mos(self, unit, left, bottom):
        kind, nets, size = unit.kind, unit.nets, unit.size
        ng = int(size["ng"])
        params = {"w": _um(size["w"]), "l": _um(size["l"]), "ng": str(ng)}
        cell = self.pcell(kind, params)
        ax1, ay1, ax2, ay2 = self.bbox(cell, "Activ")
        dx, dy = snap(left + 0.8 - ax1), snap(bottom + 0.48 - ay1)
        left, bottom = ax1 + dx, ay1 + dy
        self.insert(cell, dx, dy)
        right, top = ax2 + dx, ay2 + dy
        stripes = [(x1 + dx, x2 + dx) for x1, _, x2, _ in self.shapes(cell, "Metal1")]
        gates = [(x1 + dx, x2 + dx) for x1, _, x2, _ in self.shapes(cell, "GatPoly")]
        stripes.sort()
        gates.sort()
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise LayoutError(
                f"{unit.name}: {kind} {params} drew {len(gates)} gates and {len(stripes)} stripes; "
                "choose a finger width the kit can contact"
            )
        pitch = min(b[0] - a[0] for a, b in zip(stripes, stripes[1:])) if ng > 1 else 1.0
        if pitch < CUT_PAD + 0.21:
            raise LayoutError(f"{unit.name}: stripe pitch {pitch:.3g} um is too tight for a stub on every stripe")

        c = self.canvas
        exits = []
        y_pad = bottom + 0.18
        for index, (x1, x2) in enumerate(stripes):
            x = (x1 + x2) / 2
            net = nets["s"] if index % 2 == 0 else nets["d"]
            c.box("Metal1", x - 0.13, bottom, x + 0.13, bottom + 0.36)
            c.via("Via1", x, y_pad)
            exits.append(Exit(net, x, y_pad))

        # gate strip under the fingers, contacted left of the device
        strip_top = bottom - 0.18
        strip_y = strip_top - 0.15
        x_gate = snap(left - 0.45)
        c.box("GatPoly", x_gate - 0.15, strip_top - 0.3, gates[-1][1], strip_top)
        c.square("Cont", x_gate, strip_y, 0.16)
        c.box("Metal1", x_gate - CUT_PAD / 2, strip_y - 0.2, x_gate + CUT_PAD / 2, strip_y + CUT_PAD / 2)
        c.via("Via1", x_gate, strip_y)
        exits.append(Exit(nets["g"], x_gate, strip_y))
        return Placed(unit.name, kind, x_gate - 0.35, right + UNIT_GAP, strip_top - 0.3, top, exits)

    # NPN
    def npn(self, unit, left, bottom):
        nets = unit.nets
        cell = self.pcell("npn13G2", {"Nx": int(unit.size.get("Nx", 1))})
        bx1, by1, bx2, by2 = self.bbox(cell, "pSD")
        dx, dy = snap(left - bx1), snap(bottom - by1)
        self.insert(cell, dx, dy)
        pins = self.shapes(cell, 8, 2)
        base, collector = pins[0], pins[-1]
        emitter = self.shapes(cell, "Metal2")[0]
        c = self.canvas
        x_c = snap(collector[2] + dx + 0.575)
        y_c = (collector[1] + collector[3]) / 2 + dy
        c.box("Metal1", collector[0] + dx, collector[1] + dy, x_c + 0.145, collector[3] + dy)
        c.via("Via1", x_c, y_c)
        x_b = snap(base[0] + dx - 0.575)
        y_b = (base[1] + base[3]) / 2 + dy
        c.box("Metal1", x_b - 0.145, base[1] + dy, base[2] + dx, base[3] + dy)
        c.via("Via1", x_b, y_b)
        x_e = snap((emitter[0] + emitter[2]) / 2 + dx)
        exits = [Exit(nets["c"], x_c, y_c), Exit(nets["b"], x_b, y_b), Exit(nets["e"], x_e, emitter[1] + dy + 0.3)]
        return Placed(unit.name, "npn13G2", bx1 + dx, bx2 + dx + NPN_GAP, by1 + dy, by2 + dy, exits)

    # RESISTOR
    def resistor(self, unit, left, bottom):
        nets, size = unit.nets, unit.size
        params = {"w": _um(size["w"]), "l": _um(size["l"]), "b": str(int(size.get("b", 0)))}
        if "ps" in size:
            params["ps"] = _um(size["ps"])
        cell = self.pcell("rppd", params)
        bx1, by1, bx2, by2 = self.bbox(cell, "EXTBlock")
        dx, dy = snap(left + UNIT_GAP - bx1), snap(bottom - by1)
        self.insert(cell, dx, dy)
        body = self.bbox(cell, "PolyRes")
        middle = (body[1] + body[3]) / 2
        pins = sorted(self.shapes(cell, 8, 2), key=lambda box: box[0])
        if len(pins) != 2:
            raise LayoutError(f"{unit.name}: rppd {params} drew {len(pins)} terminals")
        c = self.canvas
        exits = []
        right = bx2 + dx
        for terminal, pin in zip(("1", "2"), pins):
            x1, y1, x2, y2 = pin[0] + dx, pin[1] + dy, pin[2] + dx, pin[3] + dy
            y = (y1 + y2) / 2
            if pin[1] < middle:
                x = snap((x1 + x2) / 2)
            else:
                # A head at the top comes down beside the body, clear of the other head's stub.
                x = snap(right + 0.35)
                c.box("Metal1", x1, y1, x + 0.145, y2)
                right = x + 0.145
            c.via("Via1", x, y)
            exits.append(Exit(nets[terminal], x, y))
        return Placed(unit.name, "rppd", left, right + UNIT_GAP, by1 + dy, by2 + dy, exits)

    # MIM
    def mim(self, unit, left, bottom):
        nets = unit.nets
        w, l = unit.size["w"], unit.size["l"]
        if w < 5.0:
            raise LayoutError(f"{unit.name}: a cap_cmim under 5 um wide leaves no room for both terminals")
        cell = self.pcell("cmim", {"w": _um(w), "l": _um(l)})
        px1, py1, px2, py2 = self.bbox(cell, "Metal5")
        tx1, ty1, tx2, ty2 = self.bbox(cell, "TopMetal1")
        reach = 3.2  # room below the bottom plate for the top plate's landing
        dx, dy = snap(left - px1), snap(bottom + reach - py1)
        self.insert(cell, dx, dy)
        c = self.canvas
        plate_bottom = py1 + dy

        # MINUS: tab of the bottom plate with a Via4
        x_minus = snap(px1 + dx + 0.6)
        y_minus = snap(plate_bottom - 1.2)
        c.box("Metal5", x_minus - 0.5, y_minus - 0.3, x_minus + 0.5, plate_bottom)
        _via(c, "Via4", x_minus, y_minus)

        # PLUS: tab of the top plate down to a Metal5 landing below the bottom plate
        x_plus = snap(tx2 + dx - 0.82)
        y_land = snap(plate_bottom - 1.3)
        c.box("TopMetal1", x_plus - 0.82, y_land - 0.84, x_plus + 0.82, ty1 + dy + 0.5)
        c.box("Metal5", x_plus - 0.45, y_land - 1.5, x_plus + 0.45, y_land + 0.45)
        c.square("TopVia1", x_plus, y_land, 0.42)
        y_plus = snap(y_land - 1.2)
        _via(c, "Via4", x_plus, y_plus)
        exits = [Exit(nets["MINUS"], x_minus, y_minus, "Metal4"), Exit(nets["PLUS"], x_plus, y_plus, "Metal4")]
        return Placed(unit.name, "cmim", px1 + dx, px2 + dx + UNIT_GAP, bottom, py2 + dy, exits)

    # SUB-CELL
    def subcell(self, unit, left, bottom):
        import klayout.db as db

        name, nets = unit.kind, unit.nets
        if name not in self.imported:
            given = self.subcells[name]
            if isinstance(given, (str, Path)):
                source = db.Layout()
                source.read(str(given))
                tops = [t for t in source.top_cells() if t.name == name] or source.top_cells()
                if len(tops) != 1:
                    raise LayoutError(f"{given}: expected one top cell {name}")
                target = self.layout.create_cell(name)
                target.copy_tree(tops[0])
                self.imported[name] = (target, _ports(source, tops[0]))
            elif given.layout() is self.layout:
                self.imported[name] = (given, _ports(self.layout, given))
            else:
                raise LayoutError(f"sub-cell {name} belongs to another layout; give its GDS file instead")
        cell, ports = self.imported[name]
        box = cell.bbox()
        d = self.layout.dbu
        step = CUT_PAD + 0.31
        stair = step * (sum(1 for t, (layer, _) in ports.items() if layer == "Metal2" and t in nets) + 1)
        x0, y0 = left + stair - box.left * d, bottom - box.bottom * d
        x1, y1, x2, y2 = box.left * d + x0, box.bottom * d + y0, box.right * d + x0, box.top * d + y0
        c = self.canvas

        # Horizontal port lines step out to the left, the lowest nearest, and come down as stubs.
        horizontal = sorted(
            ((terminal, shape) for terminal, (layer, shape) in ports.items() if layer == "Metal2" and terminal in nets),
            key=lambda item: item[1][1],
        )
        missing = [t for t in nets if t not in ports]
        if missing:
            raise LayoutError(f"{unit.name}: {name} labels no port {' '.join(missing)}")
        exits = []
        for rank, (terminal, shape) in enumerate(horizontal):
            y = (shape[1] + shape[3]) / 2 + y0
            x = snap(x1 - step * (rank + 1))
            c.box("Metal2", x - CUT_PAD / 2, y - 0.15, x1 + 0.05, y + 0.15)
            exits.append(Exit(nets[terminal], x, y + 0.15))
        for terminal, (layer, shape) in ports.items():
            if layer == "Metal4" and terminal in nets:
                x = snap((shape[0] + shape[2]) / 2 + x0)
                exits.append(Exit(nets[terminal], x, shape[1] + y0 + 0.3, "Metal4"))
            elif layer not in ("Metal2", "Metal4") and terminal in nets:
                raise LayoutError(f"{unit.name}: port {terminal} of {name} is on {layer}; only Metal2 lines and Metal4 columns are reached")
        self.insert(cell, x0, y0)
        return Placed(unit.name, name, left, x2 + 1.0, y1, y2, exits)


def _via(canvas, cut, x, y):
    lower, upper = {"Via4": ("Metal4", "Metal5")}[cut]
    canvas.square(cut, x, y, CUT)
    canvas.square(lower, x, y, CUT_PAD)
    canvas.square(upper, x, y, CUT_PAD)


def _ports(layout, cell):
    """Port name to (metal, pin box) from the labels of a sub-cell."""
    import klayout.db as db

    names = {spec[0]: name for name, spec in {**LAYERS, **EXTRA_LAYERS}.items() if name.startswith("Metal")}
    d = layout.dbu
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in names:
            continue
        pins = db.Region(cell.shapes(layout.layer(info.layer, 2)))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            spot = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            for pin in pins.each():
                if pin.bbox().overlaps(spot):
                    b = pin.bbox()
                    found[shape.text.string] = (names[info.layer], (b.left * d, b.bottom * d, b.right * d, b.top * d))
    return found


# UNITS
MOS = ("nmos", "pmos", "nmosHV", "pmosHV")


@dataclass
class Unit:
    name: str
    device: str  # the netlist device it belongs to, "" for a dummy
    kind: str
    size: dict
    nets: dict

    def exit_nets(self):
        if self.kind in MOS:
            return {self.nets[t] for t in ("d", "g", "s")}
        if self.kind == "npn13G2":
            return {self.nets[t] for t in ("c", "b", "e")}
        if self.kind == "rppd":
            return {self.nets["1"], self.nets["2"]}
        return set(self.nets.values())

    @property
    def family(self):
        if self.kind in ("nmos", "npn13G2", "rppd"):
            return "substrate"
        return self.kind


def _size(element):
    size = {}
    for key in ("w", "l", "ps"):
        if key in element.params:
            size[key] = round(element.params[key] * 1e6, 6)
    for key in ("ng", "Nx", "b"):
        if key in element.params:
            size[key] = int(element.params[key])
    if element.kind in MOS:
        size.setdefault("ng", 1)
    if element.kind == "rppd":
        size["l"] = round(round(size["l"] / LENGTH_GRID) * LENGTH_GRID, 6)
    return size


def expand(circuit, plan):
    """Units of every row, checked against the netlist: each device is placed in full and once."""
    uses = {}
    for row in plan.rows:
        for entry in row.units:
            if isinstance(entry, str):
                uses[entry] = uses.get(entry, 0) + 1
    unknown = sorted(set(uses) - set(circuit.elements))
    if unknown:
        raise PlacementError(f"the plan places {' '.join(unknown)}, which the netlist does not hold")
    missing = sorted(set(circuit.elements) - set(uses))
    if missing:
        raise PlacementError(f"the plan does not place {' '.join(missing)}")

    units = {name: _units(circuit.elements[name], count) for name, count in uses.items()}
    sizes = {name: line[0].size for name, line in units.items()}
    rows = []
    for row in plan.rows:
        line = []
        for entry in row.units:
            if entry is None:
                line.append(None)
            elif isinstance(entry, Dummy):
                like = circuit.elements.get(entry.like)
                if like is None or like.kind not in MOS:
                    raise PlacementError(f"a dummy copies {entry.like}, which is no MOS device of the netlist")
                nets = {t: entry.net for t in like.nets}
                size = sizes[like.name]
                line.append(Unit(f"dummy of {like.name}", "", like.kind, dict(size), nets))
            else:
                line.append(units[entry].pop(0))
        rows.append(line)
    return rows


def _units(element, count):
    size = _size(element)
    m = element.multiplier
    name = element.name

    def copies(n, unit_size, nets_of=lambda k: element.nets):
        return [Unit(f"{name}[{k}]" if n > 1 else name, name, element.kind, dict(unit_size), dict(nets_of(k))) for k in range(n)]

    if element.kind in MOS:
        if count == m:
            return copies(count, size)
        if m == 1 and size["ng"] % count == 0:
            unit = dict(size, w=round(size["w"] / count, 6), ng=size["ng"] // count)
            return copies(count, unit)
        raise PlacementError(f"{name} (m={m}, ng={size['ng']}) cannot be split into {count} units")
    if element.kind == "rppd":
        if count == m:
            return copies(count, size)
        if m == 1:
            if size.get("b", 0):
                raise PlacementError(f"{name} is bent (b={size['b']}); only a straight resistor is split into segments")
            nodes = [element.nets["1"]] + [f"{name}_{k}" for k in range(1, count)] + [element.nets["2"]]
            lengths = _segment_lengths(size["l"], count)
            return [
                Unit(f"{name}[{k}]", name, element.kind, dict(size, l=lengths[k]),
                     {"1": nodes[k], "2": nodes[k + 1], "bn": element.nets["bn"]})
                for k in range(count)
            ]
        raise PlacementError(f"{name} (m={m}) cannot be drawn as {count} units")
    if count != m:
        raise PlacementError(f"{name} has m={m} and is placed {count} times")
    return copies(count, size)


def _segment_lengths(length, count):
    """Segments on LENGTH_GRID that add up to length."""
    steps = round(length / LENGTH_GRID)
    base, extra = divmod(steps, count)
    return [round((base + (1 if k < extra else 0)) * LENGTH_GRID, 6) for k in range(count)]


# BLOCK
@dataclass
class Channel:
    bottom: float
    top: float
    tracks: dict  # net to (low, high)
    stubs: list = field(default_factory=list)


GUARDED = 5


def _rank(net, plan):
    if net in plan.noisy:
        return (0, plan.noisy.index(net))
    if net == plan.substrate:
        return (1, 0)
    if net in plan.quiet:
        return (2, plan.quiet.index(net))
    if net in plan.guarded:
        return (GUARDED, plan.guarded.index(net))
    if net in plan.wide:
        return (4, net)
    return (3, net)


def _track_order(nets, plan):
    return sorted(nets, key=lambda net: _rank(net, plan))


def _bay_order(nets, plan):
    """Trunks from the left in reverse track order, with the guarded nets moved next to the
    substrate trunk and a SHIELD trunk on their other side."""
    fenced = [net for net in plan.guarded if net in nets]
    order = [net for net in reversed(_track_order(nets, plan)) if net not in fenced]
    if fenced:
        if plan.substrate not in order:
            raise PlacementError(f"guarded nets {' '.join(fenced)} need a trunk of the substrate net {plan.substrate}")
        spot = order.index(plan.substrate)
        order[spot:spot] = [SHIELD] + fenced
    return order


def stack_tracks(spans, plan, bottom):
    """Track of every net of a channel, as (low, high), and the top of the highest track.

    Nets take their levels in track order. A net shares a level with nets of its own group (noisy,
    substrate, quiet, other, wide or guarded) and width when their spans (x1, x2) keep TRACK_SPACE
    apart. The guarded nets take the levels nearest the row, so that their stubs are short, and a
    SHIELD track of the substrate net lies under them."""
    levels = []
    for net in _track_order(spans, plan):
        group, width = _rank(net, plan)[0], _width(net, plan)
        x1, x2 = spans[net]
        for level in levels:
            if level["key"] == (group, width) and all(x1 >= b + TRACK_SPACE or x2 <= a - TRACK_SPACE for a, b in level["spans"]):
                break
        else:
            level = {"key": (group, width), "spans": [], "nets": []}
            levels.append(level)
        level["spans"].append((x1, x2))
        level["nets"].append(net)
    guarded = [index for index, level in enumerate(levels) if level["key"][0] == GUARDED]
    if guarded:
        levels.insert(guarded[0], {"key": (GUARDED, TRACK), "spans": [], "nets": [SHIELD]})
    tracks = {}
    y = bottom
    for level in levels:
        width = level["key"][1]
        for net in level["nets"]:
            tracks[net] = (snap(y), snap(y + width))
        y += width + TRACK_SPACE
    return tracks, y - TRACK_SPACE


def _width(net, plan):
    return plan.wide.get(net, TRACK)


def _via_array(canvas, cut, box):
    x1, y1, x2, y2 = box
    pitch = CUT + 0.29
    inset = CUT / 2 + 0.06
    columns = max(1, int((x2 - x1 - 2 * inset) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            canvas.square(cut, snap(x0 + i * pitch), snap(y0 + j * pitch), CUT)


def draw_block(layout, circuit, plan, subcells=None):
    """Place and route the subcircuit by the plan into a new top cell of layout; subcells maps each
    sub-cell's name to its GDS file or to a cell already drawn in layout."""
    _load_kit()
    rows = expand(circuit, plan)
    ports = list(circuit.ports)

    # nets of every row and the trunks that join them
    substrate = plan.substrate
    for line in rows:
        for unit in line:
            if unit is None:
                continue
            body = {"npn13G2": "bn", "rppd": "bn", "nmos": "b", "nmosHV": "b"}.get(unit.kind)
            if body and unit.nets[body] != substrate:
                raise PlacementError(f"{unit.name}: body {unit.nets[body]} is not the substrate net {substrate}")
    families = []
    row_nets = []
    for index, line in enumerate(rows):
        present = [u for u in line if u is not None]
        if not present:
            raise PlacementError(f"row {index} holds no unit")
        kinds = {u.family for u in present}
        if len(kinds) > 1:
            raise PlacementError(f"row {index} mixes {', '.join(sorted(kinds))}; give each its own row")
        family = kinds.pop()
        nets = set().union(*(u.exit_nets() for u in present))
        tie = _tie(family, present, substrate, index)
        if tie:
            nets.add(tie[1])
        families.append((family, tie))
        row_nets.append(nets)
    count = {}
    for nets in row_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    lonely = sorted(net for net, terminals in circuit.nets().items() if len(terminals) == 1 and net not in ports)
    if lonely:
        raise PlacementError(f"nets {' '.join(lonely)} reach a single terminal")
    trunked = [net for net in count if count[net] > 1 or net in ports]

    # trunk bay on the left
    order = _bay_order(trunked, plan)
    fenced = [net for net in order if net in plan.guarded]
    trunks = {}
    x = 0.5
    for net in order:
        width = max(TRUNK, _width(net, plan))
        trunks[net] = (snap(x), snap(x + width))
        x += width + TRUNK_SPACE
    row_left = snap(x + 1.0)

    top = layout.create_cell(circuit.name)
    drawer = Drawer(layout, top, subcells or {})
    c = drawer.canvas
    channels, placed_rows = [], []
    y = 0.0
    for index, line in enumerate(rows):
        family, tie = families[index]

        # channel below the row, sized from the stubs of a trial placement
        gap = plan.rows[index].gap
        trial = drawer.aside(lambda: drawer.row(line, row_left + TIE_SLOT, 0.0, gap))
        stubs = [(e.net, e.x) for p in trial for e in p.exits]
        if tie:
            stubs.append((tie[1], snap(row_left + TIE_INSET + 0.3)))
        spans = {}
        for net, x in stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        spans = {net: (low - CUT_PAD / 2, high + CUT_PAD / 2) for net, (low, high) in spans.items()}
        for net in spans:
            if net in trunks:
                spans[net] = (min(spans[net][0], trunks[net][0]), spans[net][1])
        tracks, level = stack_tracks(spans, plan, y + CHANNEL_MARGIN)
        channel_top = snap(max(level + CHANNEL_MARGIN, y + MIN_CHANNEL))
        channel = Channel(y, channel_top, tracks)
        channels.append(channel)

        # units left to right over the tie strip
        row_bottom = channel_top
        unit_bottom = snap(row_bottom + (TIE_INSET + TIE_HEIGHT[tie[0]] + TIE_GAP if tie else 0.3))
        placed = drawer.row(line, row_left + TIE_SLOT, unit_bottom, gap)
        if [(e.net, e.x) for p in placed for e in p.exits] != stubs[: len(stubs) - bool(tie)]:
            raise LayoutError(f"row {index}: the stubs moved between the trial and the placement")
        row_right = snap(max(p.right for p in placed))
        units_top = max(p.top for p in placed)
        row_top = snap(units_top + ROW_TOP)
        exits = [e for p in placed for e in p.exits]

        if tie:
            kind, net = tie
            strips = [snap(row_bottom + TIE_INSET)]
            if family in MOS and units_top - (strips[0] + TIE_HEIGHT[kind]) > LATCHUP_REACH:
                strips.append(snap(units_top + TIE_GAP))
                row_top = snap(strips[1] + TIE_HEIGHT[kind] + TIE_INSET)
            length = snap(row_right - row_left - 2 * TIE_INSET)
            x_tie = snap(row_left + TIE_INSET + 0.3)
            spots = []
            for tie_bottom in strips:
                cell = drawer.pcell(kind, {"w": _um(length), "l": _um(TIE_HEIGHT[kind])})
                ax1, ay1, _, _ = drawer.bbox(cell, "Activ")
                drawer.insert(cell, row_left + TIE_INSET - ax1, tie_bottom - ay1)
                y_tie = snap(tie_bottom + TIE_HEIGHT[kind] / 2)
                c.square("Metal1", x_tie, y_tie, CUT_PAD)
                c.via("Via1", x_tie, y_tie)
                spots.append(y_tie)
            # The upper strip joins the lower one on Metal2 in the tie slot, left of every unit.
            c.box("Metal2", x_tie - CUT_PAD / 2, spots[0], x_tie + CUT_PAD / 2, spots[-1])
            exits.append(Exit(net, x_tie, spots[0]))
        if family in ("pmos", "pmosHV"):
            c.box("NWell", row_left, row_bottom, row_right + 0.5, row_top)
        if family in ("nmosHV", "pmosHV"):
            c.box("ThickGateOx", row_left, row_bottom, row_right + 0.5, row_top)

        _check_stubs(exits, index)
        channel.stubs = exits
        placed_rows.append(placed)
        y = row_top
    block_top = snap(y + 0.5)

    # channels: stubs down to their tracks, tracks out to the trunks
    reach = {}
    for channel in channels:
        ends = []
        for net, (low, high) in channel.tracks.items():
            if net == SHIELD:
                continue
            xs = [s.x for s in channel.stubs if s.net == net]
            if not xs:
                raise PlacementError(f"no stub reaches the {net} track")
            x1, x2 = min(xs) - CUT_PAD / 2, max(xs) + CUT_PAD / 2
            if net in trunks:
                x1 = min(x1, trunks[net][0])
                reach.setdefault(net, []).append((low, high))
            c.box("Metal3", x1, low, x2, high)
            if net in plan.guarded:
                ends.append(x2)
        if SHIELD in channel.tracks:
            low, high = channel.tracks[SHIELD]
            fence = [trunks[net] for net in (SHIELD, substrate) if net in trunks]
            if not fence:
                raise PlacementError(f"the shield over the guarded nets needs a trunk of {substrate}")
            x1 = min(x for x, _ in fence)
            x2 = max(max(ends) + TRACK_SPACE, max(x for _, x in fence))
            c.box("Metal3", x1, low, x2, high)
            for net in (SHIELD, substrate):
                if net in trunks:
                    reach.setdefault(net, []).append((low, high))
        for stub in channel.stubs:
            low, high = channel.tracks[stub.net]
            middle = snap((low + high) / 2)
            c.box(stub.layer, stub.x - STUB / 2, middle - CUT_PAD / 2, stub.x + STUB / 2, stub.top)
            c.via("Via2" if stub.layer == "Metal2" else "Via3", stub.x, middle)

    extent = {}
    for net, spans in reach.items():
        extent[net] = (min(s[0] for s in spans), block_top if net in ports else max(s[1] for s in spans))
    if SHIELD in trunks:
        # The shield trunk runs the whole length of every guarded trunk it stands beside.
        covered = [extent[net] for net in fenced] + [extent[SHIELD]]
        extent[SHIELD] = (min(low for low, _ in covered), max(high for _, high in covered))
    for net, (x1, x2) in trunks.items():
        spans = reach[net]
        low, high = extent[net]
        c.box("Metal4", x1, low, x2, high)
        for y1, y2 in spans:
            _via_array(c, "Via3", (x1, y1, x2, y2))
        if net in ports:
            c.label("Metal4", net, x1, block_top - 1.0, x2, block_top)

    right = max(p.right for line in placed_rows for p in line)
    return Block(top, channels, placed_rows, trunks, (0.0, 0.0, right, block_top))


def _tie(family, units, substrate, index):
    if family in ("substrate", "nmosHV"):
        return ("ptap1", substrate)
    if family in ("pmos", "pmosHV"):
        wells = {u.nets["b"] for u in units}
        if len(wells) > 1:
            raise PlacementError(f"row {index} holds PMOS on the wells {' '.join(sorted(wells))}; one well net a row")
        return ("ntap1", wells.pop())
    return None


def _check_stubs(exits, index):
    ordered = sorted(exits, key=lambda e: (e.layer, e.x))
    for a, b in zip(ordered, ordered[1:]):
        if a.layer == b.layer and b.x - a.x < STUB + 0.21 - 1e-9:
            raise PlacementError(
                f"row {index}: stubs of {a.net} and {b.net} at x = {a.x:.3f} and {b.x:.3f} um are too close; add a gap"
            )


@dataclass
class Block:
    cell: object
    channels: list
    rows: list
    trunks: dict
    box: tuple

    @property
    def size(self):
        return (self.box[2] - self.box[0], self.box[3] - self.box[1])


def write(layout, block, path):
    import klayout.db as db

    layout.cleanup([block.cell.cell_index()])
    _unique_names(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    block.cell.write(str(path), options)


def _unique_names(layout):
    seen = {}
    for cell in layout.each_cell():
        name = cell.name
        if name in seen:
            seen[name] += 1
            cell.name = f"{name}_{seen[name]}"
        else:
            seen[name] = 0
