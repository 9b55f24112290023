"""Hand calculation of the iout wiring capacitance of the drawn unit cell, from the kit's Magic technology file."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pacsink import design
from pacsink.layout import LAYERS, TEXT_DATATYPE

KIT_NAME = "ihp-sg13g2"
GDS = design.ROOT / "build" / "gds" / "icell.gds"
EXTRACTED = design.ROOT / "build" / "extracted" / "icell.spice"

# LAYERS
# Bottom-up order of the conductors below Metal5, with the Magic types and plane that stand for
# them in the extract section. Diffusion is Activ outside the gates, thick-oxide or thin.
MAGIC_TYPES = {
    "lvdiff": ("alldifflvnonfet", "active"),
    "hvdiff": ("alldiffhvnonfet", "active"),
    "GatPoly": ("allpoly", "active"),
    "Metal1": ("allm1", "metal1"),
    "Metal2": ("allm2", "metal2"),
    "Metal3": ("allm3", "metal3"),
    "Metal4": ("allm4", "metal4"),
}
LEVELS = ("diff", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
EDGE_LEVELS = ("GatPoly",) + METALS  # diffusion edges are junction perimeter, in the device model

GDS_LAYERS = {name: LAYERS[name] for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2",
                                              "Metal3", "Via3", "Metal4", "ThickGateOx")}
LABEL_DATATYPE = TEXT_DATATYPE
NET = "iout"

# The fringe of an edge is spread over the layer below as the charge of a line held at height h
# over a plane, (2/pi) atan(x/h) within x of the edge. h is taken as the oxide thickness that
# gives the tech file's area capacitance of the pair, since the file holds no heights.
EPSILON_OX_AF_PER_UM = 3.9 * 8.8541878128


class CapacitanceError(Exception):
    pass


# TECHNOLOGY FILE
@dataclass
class Tech:
    path: Path
    sidehalo_um: float
    areacap: dict = field(default_factory=dict)  # layer: aF/um2 to substrate
    perimeter: dict = field(default_factory=dict)  # layer: aF/um to substrate
    sidewall: dict = field(default_factory=dict)  # layer: (aF, offset um)
    overlap: dict = field(default_factory=dict)  # (upper, lower): aF/um2
    sideoverlap: dict = field(default_factory=dict)  # (edge layer, other layer): aF/um

    def height(self, upper, lower="substrate"):
        area = self.areacap[upper] if lower == "substrate" else self.overlap[(upper, lower)]
        return EPSILON_OX_AF_PER_UM / area


def tech_file(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CapacitanceError("PDK_ROOT is not set")
    return Path(root) / KIT_NAME / "libs.tech" / "magic" / f"{KIT_NAME}.tech"


def _lines(path, seen=()):
    """Lines of a tech file with its includes in place, each with its file and line number."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no such technology file")
    if path in seen:
        raise CapacitanceError(f"{path}: included from itself")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if len(words) == 2 and words[0] == "include":
            name = words[1] if words[1].endswith(".tech") else words[1] + ".tech"
            yield from _lines(path.parent / name, seen + (path,))
        elif words:
            yield path, number, words


def _variant_applies(words, variant):
    names = [name.strip() for name in " ".join(words[1:]).split(",")]
    return "*" in names or f"({variant})" in names


def _layer(types, plane):
    for layer, (magic_types, magic_plane) in MAGIC_TYPES.items():
        if plane == magic_plane and magic_types in types.split(","):
            return layer
    return None


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise CapacitanceError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CapacitanceError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def read_tech(path=None, variant=""):
    """Capacitances of the extract section for one variant ("" is the nominal one)."""
    path = Path(path) if path else tech_file()
    in_extract = False
    found_extract = False
    active = True
    sidehalo = None
    tech = Tech(path=path, sidehalo_um=0.0)
    for where, number, words in _lines(path):
        key = words[0]
        if not in_extract:
            if key == "extract" and len(words) == 1:
                in_extract = found_extract = True
                active = True
            continue
        if key == "end" and len(words) == 1:
            in_extract = False
            continue
        if key == "variants":
            active = _variant_applies(words, variant)
            continue
        if not active:
            continue
        try:
            if key == "sidehalo":
                sidehalo = _number(words[1], where, number)
            elif key in ("defaultareacap", "defaultperimeter"):
                layer = _layer(words[1], words[2])
                if layer:
                    table = tech.areacap if key == "defaultareacap" else tech.perimeter
                    table[layer] = _number(words[3], where, number)
            elif key == "defaultsidewall":
                layer = _layer(words[1], words[2])
                if layer:
                    offset = _number(words[4], where, number) if len(words) > 4 else 0.0
                    tech.sidewall[layer] = (_number(words[3], where, number), offset)
            elif key in ("defaultoverlap", "defaultsideoverlap"):
                first, second = _layer(words[1], words[2]), _layer(words[3], words[4])
                if first and second:
                    table = tech.overlap if key == "defaultoverlap" else tech.sideoverlap
                    table[(first, second)] = _number(words[5], where, number)
        except IndexError:
            raise CapacitanceError(f"{where}:{number}: {' '.join(words)!r} is missing a value") from None
    if not found_extract:
        raise CapacitanceError(f"{path}: no extract section")
    if sidehalo is None or sidehalo <= 0:
        raise CapacitanceError(f"{path}: no sidehalo in the extract section")
    tech.sidehalo_um = sidehalo
    _check(tech)
    return tech


def _below(metal):
    order = ("lvdiff", "hvdiff", "GatPoly") + METALS
    return order[: order.index(metal)]


def _check(tech):
    missing = []
    for layer in METALS:
        for table, name in ((tech.areacap, "defaultareacap"), (tech.perimeter, "defaultperimeter"), (tech.sidewall, "defaultsidewall")):
            if layer not in table:
                missing.append(f"{name} of {layer}")
        for lower in _below(layer):
            if (layer, lower) not in tech.overlap:
                missing.append(f"defaultoverlap of {layer} over {lower}")
            if (layer, lower) not in tech.sideoverlap:
                missing.append(f"defaultsideoverlap of {layer} edges onto {lower}")
            if lower not in ("lvdiff", "hvdiff") and (lower, layer) not in tech.sideoverlap:
                missing.append(f"defaultsideoverlap of {lower} edges onto {layer}")
    if missing:
        raise CapacitanceError(f"{tech.path}: the extract section has no " + ", no ".join(missing))


# LAYOUT
class Cell:
    """The conductors of a drawn cell by layer and by net, with the iout net apart."""

    def __init__(self, gds):
        import klayout.db as db

        gds = Path(gds)
        if not gds.is_file():
            raise CapacitanceError(f"{gds}: no such layout; draw it with python -m pacsink.layout")
        layout = db.Layout()
        layout.read(str(gds))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CapacitanceError(f"{gds}: {len(tops)} top cells, expected one")
        top = tops[0]
        self.dbu = layout.dbu

        # NETS
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in GDS_LAYERS.items()}
        drawn["sd"] = drawn["Activ"] - drawn["GatPoly"]
        l2n.register(drawn["sd"], "sd")
        stack = ["sd", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
        for name in stack + ["GatPoly"]:
            l2n.connect(drawn[name])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(drawn[lower], drawn[upper])
        l2n.connect(drawn["GatPoly"], drawn["Cont"])
        for metal in METALS:
            number, _ = GDS_LAYERS[metal]
            labels = l2n.make_text_layer(layout.layer(number, LABEL_DATATYPE), f"{metal}.label")
            l2n.connect(drawn[metal], labels)
        l2n.extract_netlist()

        anchor = self._label(layout, top, NET)
        iout = l2n.probe_net(drawn["Metal4"], anchor)
        if iout is None:
            raise CapacitanceError(f"{gds}: the {NET} label at {anchor} is on no Metal4 shape")

        # SHAPES
        # Flat copies, because the deep regions of the netlist extractor die with it.
        def flat(region):
            return db.Region([polygon for polygon in region.each()]).merged()

        thick = flat(drawn["ThickGateOx"])
        sources = {"hvdiff": "sd", "lvdiff": "sd", "GatPoly": "GatPoly", **{metal: metal for metal in METALS}}

        def shapes(net, layer):
            region = flat(l2n.polygons_of_net(net, l2n.layer_index(drawn[sources[layer]]), True))
            if layer == "hvdiff":
                return region & thick
            if layer == "lvdiff":
                return region - thick
            return region

        sd = flat(drawn["sd"])
        self.all = {"hvdiff": sd & thick, "lvdiff": sd - thick}
        for name in ("GatPoly",) + METALS:
            self.all[name] = flat(drawn[name])
        self.net = {layer: shapes(iout, layer) for layer in self.all}
        if self.net["Metal4"].is_empty():
            raise CapacitanceError(f"{gds}: the {NET} net holds no Metal4")

        # every other net by name; unlabelled ones keep the extractor's name
        self.nets = {layer: [] for layer in self.all}
        circuit = l2n.netlist().circuit_by_name(top.name)
        for net in circuit.each_net():
            if net.cluster_id == iout.cluster_id:
                continue
            for layer in self.all:
                region = shapes(net, layer)
                if not region.is_empty():
                    self.nets[layer].append((net.expanded_name(), region))

    @staticmethod
    def _label(layout, top, name):
        import klayout.db as db

        number, _ = GDS_LAYERS["Metal4"]
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    return db.Point(shape.text.x, shape.text.y)
        raise CapacitanceError(f"no {name} label on Metal4 in the top cell")

    def layers(self, level):
        return ("lvdiff", "hvdiff") if level == "diff" else (level,)

    def owners(self, layer, region):
        """The parts of a region that fall on each other net of one layer."""
        for name, shapes in self.nets[layer]:
            part = region & shapes
            if not part.is_empty():
                yield name, part


# CAPACITANCE
@dataclass
class Part:
    kind: str  # area, fringe or sidewall
    layer: str  # the iout layer
    other: str  # the layer it couples to, or substrate
    net: str  # the net it couples to; the substrate is vss
    farads: float


def _um2(region, dbu):
    return region.area() * dbu * dbu


def _boxes(region):
    for polygon in region.decompose_trapezoids_to_region().each():
        yield polygon.bbox()


def _share(d1, d2, h):
    return 2 / math.pi * (math.atan(d2 / h) - math.atan(d1 / h))


def _cut(intervals, low, high):
    for start, stop in intervals:
        start, stop = max(start, low), min(stop, high)
        if stop > start:
            yield start, stop


def _remove(intervals, low, high):
    kept = []
    for start, stop in intervals:
        if start < low:
            kept.append((start, min(stop, low)))
        if stop > high:
            kept.append((max(start, high), stop))
    return [(start, stop) for start, stop in kept if stop > start]


class Calculation:
    def __init__(self, cell, tech):
        self.cell = cell
        self.tech = tech
        self.dbu = cell.dbu
        self.parts = []

    def add(self, kind, layer, other, net, attofarads):
        if attofarads:
            self.parts.append(Part(kind, layer, other, net, attofarads * 1e-18))

    def run(self):
        self.area()
        for level in EDGE_LEVELS:
            self.edges(level)
        return self.parts

    # AREA
    def area(self):
        """Each shape couples to the first conductor straight below it, or to the substrate."""
        cell, tech, dbu = self.cell, self.tech, self.dbu
        for upper in METALS:
            rest = cell.all[upper].dup()
            for level in reversed(LEVELS[: LEVELS.index(upper)]):
                for lower in cell.layers(level):
                    value = tech.overlap[(upper, lower)]
                    for name, part in cell.owners(lower, rest & cell.net[upper]):
                        self.add("area", upper, lower, name, value * _um2(part, dbu))
                    for name, part in cell.owners(upper, rest & cell.net[lower]):
                        self.add("area", lower, upper, name, value * _um2(part, dbu))
                    rest -= cell.all[lower]
            self.add("area", upper, "substrate", "vss", tech.areacap[upper] * _um2(rest & cell.net[upper], dbu))

    # EDGES
    def edges(self, level):
        """Fringe of every edge onto the conductors beside and below or above it, and the sidewall to the same layer."""
        import klayout.db as db

        cell = self.cell
        halo = round(self.tech.sidehalo_um / self.dbu)
        near = [region.bbox().enlarged(halo, halo) for region in cell.net.values() if not region.is_empty()]
        for polygon in cell.all[level].each():
            shape = db.Region(polygon)
            if not (shape & cell.net[level]).is_empty():
                owner = None
            elif any(box.overlaps(polygon.bbox()) for box in near):
                owner = next((name for name, _ in cell.owners(level, shape)), None)
                if owner is None:
                    raise CapacitanceError(f"a {level} shape at {polygon.bbox()} belongs to no net")
            else:
                continue
            for edge in polygon.each_edge():
                self.edge(level, edge, owner, halo)

    def edge(self, level, edge, owner, halo):
        """One edge; owner is None for an edge of the iout net, else the net that the edge belongs to."""
        import klayout.db as db

        cell, tech, dbu = self.cell, self.tech, self.dbu
        length = edge.length()
        if length == 0:
            return
        if edge.dx() and edge.dy():
            raise CapacitanceError(f"{level} edge {edge} is not Manhattan; the calculation takes only Manhattan shapes")
        on_net = owner is None
        dx, dy = (edge.p2.x - edge.p1.x) // length, (edge.p2.y - edge.p1.y) // length
        normal = (-dy, dx)  # hulls run clockwise, so the outside is on the left
        far = db.Point(edge.p2.x + normal[0] * halo, edge.p2.y + normal[1] * halo)
        swept = db.Region(db.Box(edge.p1, far))

        def local(box):
            # along the edge and away from it, in um
            if normal[0]:
                along = sorted(((box.bottom - edge.p1.y) * dy, (box.top - edge.p1.y) * dy))
                away = sorted(((box.left - edge.p1.x) * normal[0], (box.right - edge.p1.x) * normal[0]))
            else:
                along = sorted(((box.left - edge.p1.x) * dx, (box.right - edge.p1.x) * dx))
                away = sorted(((box.bottom - edge.p1.y) * normal[1], (box.top - edge.p1.y) * normal[1]))
            return along[0] * dbu, along[1] * dbu, max(away[0], 0) * dbu, away[1] * dbu

        def spread(region, h):
            # the edge length that a region takes of the fringe, with the arctangent weight
            total = 0.0
            for box in _boxes(region):
                start, stop, near_um, far_um = local(box)
                total += (stop - start) * _share(near_um, far_um, h)
            return total

        def beyond(start, stop, distance):
            corners = []
            for along, away in ((start, distance), (stop, halo * dbu)):
                along, away = round(along / dbu), round(away / dbu)
                corners.append(db.Point(edge.p1.x + dx * along + normal[0] * away, edge.p1.y + dy * along + normal[1] * away))
            return db.Box(*corners)

        # SAME LAYER
        # The nearest neighbour along each stretch of the edge takes the sidewall and hides what lies beyond it.
        neighbours = [(local(box), None) for box in _boxes(swept & cell.net[level])]
        for name, part in cell.owners(level, swept):
            neighbours += [(local(box), name) for box in _boxes(part)]
        neighbours.sort(key=lambda item: item[0][2])
        free = [(0.0, length * dbu)]
        shadow = db.Region()
        for (start, stop, distance, _), name in neighbours:
            for low, high in _cut(free, start, stop):
                shadow.insert(beyond(low, high, distance))
                if on_net and name is not None and level in METALS:
                    value, offset = tech.sidewall[level]
                    if distance + offset <= 0:
                        raise CapacitanceError(f"{level} shapes {distance:.3f} um apart, closer than the sidewall offset allows")
                    self.add("sidewall", level, level, name, value * (high - low) / (distance + offset))
            free = _remove(free, start, stop)
        seen = swept - shadow

        # BELOW, NEAREST CONDUCTOR FIRST
        if level != "GatPoly":
            open_below = seen.dup()
            for lower_level in reversed(LEVELS[: LEVELS.index(level)]):
                for lower in cell.layers(lower_level):
                    value, h = tech.sideoverlap[(level, lower)], tech.height(level, lower)
                    if on_net:
                        for name, part in cell.owners(lower, open_below):
                            self.add("fringe", level, lower, name, value * spread(part, h))
                    else:
                        self.add("fringe", lower, level, owner, value * spread(open_below & cell.net[lower], h))
                    open_below -= cell.all[lower]
            if on_net:
                hidden = spread(swept - open_below, tech.height(level))
                self.add("fringe", level, "substrate", "vss", tech.perimeter[level] * (length * dbu - hidden))

        # ABOVE, NEAREST CONDUCTOR FIRST
        open_above = seen.dup()
        for upper in METALS[METALS.index(level) + 1:] if level in METALS else METALS:
            value, h = tech.sideoverlap[(level, upper)], tech.height(upper, level)
            if on_net:
                for name, part in cell.owners(upper, open_above):
                    self.add("fringe", level, upper, name, value * spread(part, h))
            else:
                self.add("fringe", upper, level, owner, value * spread(open_above & cell.net[upper], h))
            open_above -= cell.all[upper]


def iout_wiring(gds=GDS, tech=None):
    """Parts of the iout wiring capacitance of the drawn cell, in F."""
    tech = tech or read_tech()
    return Calculation(Cell(gds), tech).run()


# EXTRACTED NETLIST
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0)


def net_of(node):
    """The net of an extracted node: Magic names the pieces of a net NET__piece."""
    return node.split("__", 1)[0]


def extracted_by_net(path=EXTRACTED, name=NET):
    """The extracted capacitors between one net and each other net, in F."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no extracted netlist; write it with signoff extract signoff/csdac8.toml icell")
    nets = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CapacitanceError(f"{path}:{number}: cannot read the capacitor {line.strip()!r}")
        try:
            value = spice_number(words[3])
        except ValueError as error:
            raise CapacitanceError(f"{path}:{number}: {error}") from None
        first, second = net_of(words[1]), net_of(words[2])
        if (first == name) != (second == name):
            other = second if first == name else first
            nets[other] = nets.get(other, 0.0) + value
    if not nets:
        raise CapacitanceError(f"{path}: no capacitor on {name}")
    return nets


def extracted_wiring(path=EXTRACTED, name=NET):
    """Sum of the extracted capacitors on one net, in F."""
    return sum(extracted_by_net(path, name).values())


def agrees(hand, extracted, tolerance):
    """Whether the extraction is within a relative tolerance of the hand calculation."""
    if not (hand > 0 and extracted > 0):
        raise CapacitanceError(f"cannot compare {extracted:g} with {hand:g}; both must be positive")
    return abs(extracted / hand - 1) <= tolerance


# REPORT
# The hand model and Magic differ in how far a fringe spreads, so a quarter is allowed, which
# still fails an extraction that is off by a factor of 2 either way.
TOLERANCE = 0.25
UNLABELLED = "unlabelled"


def summary(parts):
    total = sum(part.farads for part in parts)
    column = sum(part.farads for part in parts if part.layer == "Metal4")
    return {"total_ff": total * 1e15, "column_ff": column * 1e15, "stack_ff": (total - column) * 1e15}


def by_net(parts):
    nets = {}
    for part in parts:
        name = UNLABELLED if part.net.startswith("$") else part.net
        nets[name] = nets.get(name, 0.0) + part.farads
    return nets


def ports_of(path, cell="icell"):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CapacitanceError(f"{path}: no .subckt {cell}")


def extracted_by_port(path=EXTRACTED, name=NET):
    found = extracted_by_net(path, name)
    ports = ports_of(path)
    nets = {}
    for net, farads in found.items():
        key = net if net in ports else UNLABELLED
        nets[key] = nets.get(key, 0.0) + farads
    return nets


def table(parts):
    rows = {}
    for part in parts:
        key = (part.layer, part.kind, part.other)
        rows[key] = rows.get(key, 0.0) + part.farads
    order = {name: index for index, name in enumerate(("lvdiff", "hvdiff") + EDGE_LEVELS + ("substrate",))}
    lines = ["| iout layer | kind | against | fF |", "|---|---|---|---|"]
    for (layer, kind, other), farads in sorted(rows.items(), key=lambda item: (-order[item[0][0]], item[0][1], order[item[0][2]])):
        lines.append(f"| {layer} | {kind} | {other} | {farads * 1e15:.3f} |")
    return "\n".join(lines)


def comparison(hand, extracted):
    names = sorted(set(hand) | set(extracted), key=lambda name: -max(hand.get(name, 0.0), extracted.get(name, 0.0)))
    lines = ["| net | hand (fF) | extracted (fF) |", "|---|---|---|"]
    for name in names:
        lines.append(f"| {name} | {hand.get(name, 0.0) * 1e15:.3f} | {extracted.get(name, 0.0) * 1e15:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink capacitance")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--tech", default=None)
    parser.add_argument("--extracted", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        tech = read_tech(args.tech)
        parts = iout_wiring(args.gds, tech)
        extracted = extracted_by_port(args.extracted)
    except CapacitanceError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    figures = summary(parts)
    extracted_ff = sum(extracted.values()) * 1e15
    print(table(parts))
    print()
    print(comparison(by_net(parts), extracted))
    print()
    print(f"hand_column_ff = {figures['column_ff']:.4g}")
    print(f"hand_stack_ff = {figures['stack_ff']:.4g}")
    print(f"hand_total_ff = {figures['total_ff']:.4g}")
    print(f"extracted_total_ff = {extracted_ff:.4g}")
    print(f"extracted_over_hand = {extracted_ff / figures['total_ff']:.4g}")
    if not agrees(figures["total_ff"], extracted_ff, TOLERANCE):
        print(f"capacitance: the extraction is more than {TOLERANCE:.0%} from the hand calculation", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
