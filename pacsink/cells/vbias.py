"""Vbias generator: bandgap reference, 8 settings, replica loop and vcasc generator."""

import tomllib
from pathlib import Path

from pacsink import cells, design

START_FILE = Path(__file__).resolve().parent / "vbias_start.toml"
PORTS = ("vbias", "vcasc", "bias2", "bias1", "bias0", "avdd", "dvdd", "vss")

# loop-break points of the probe copy, each brought out as two ports: the net that drives the loop
# and the net it drives
LOOPS = {
    "bandgap": ("lift_drive", "lift"),
    "replica": ("rep_drive", "rep"),
    "vbias_stage": ("drain", "drain_gate"),
    "vcasc_stage": ("casc_drain", "casc_drain_gate"),
}


# every table the template reads, with the keys it reads
TABLES = {
    "counted": (("Qbig", ("nx", "count")), ("Qsmall", ("nx",)), ("replica", ("count",))),
    "strings": ("Rptat", "Rsum", "Rconvert"),
    "resistors": ("Rconvert_trim", "Rfilter", "Rtarget", "Rzero", "Rdrain", "Rcasc_offset", "Rcasc_drain"),
    "capacitors": ("Ccompensate", "Cstart", "Crep", "Cfilter", "Ccasc"),
    # capacitors drawn as count equal devices in parallel, since one MIM device may not exceed 5625 um2 (MIM.g)
    "split_capacitors": ("Czero",),
    "units": ("Mleg", "Mlegcascode"),
    "mos": ("Mcascodesmall", "Mcascodebig", "Mmirror", "Mdriver", "Mdrivercascode", "Mshift", "Mpullup", "Mdump",
            "Mdump2", "Mlegnbias", "Mcascodenbias", "Mlift", "Mnbias", "Msinkpbias", "Mpbias",
            "Msinkcascode", "Mcascodegate", "Mstartload", "Mstartcopy", "Mstartmirror", "Mstartsense", "Mstartdrive", "Mtarget_sink", "Mtail",
            "Minput", "Mfold", "Mfold_sink", "Mshift_follower", "Mshift_sink", "Mfollower", "Mshunt", "Msink",
            "Mcasc_source", "Mcasc_diode", "Mcasc_follower", "Mcasc_shunt", "Mcasc_sink"),
}


def _positive(table, key, origin):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise design.DesignError(f"{origin}: {key} is {value!r}, not a positive number")


def check(sizes, origin="vbias"):
    """Every table the template reads, with positive sizes."""
    if not isinstance(sizes, dict):
        raise design.DesignError(f"{origin}: not a table of devices")
    wanted = {name: keys for name, keys in TABLES["counted"]}
    wanted.update({name: ("w_um", "l_um", "segments") for name in TABLES["strings"]})
    wanted.update({name: ("w_um", "l_um") for name in TABLES["resistors"] + TABLES["capacitors"] + TABLES["units"]})
    wanted.update({name: ("w_um", "l_um", "count") for name in TABLES["split_capacitors"]})
    wanted.update({name: ("w_um", "l_um", "ng") for name in TABLES["mos"]})
    for name, keys in wanted.items():
        if not isinstance(sizes.get(name), dict):
            raise design.DesignError(f"{origin}: no [{name}] table")
        for key in keys:
            _positive(sizes[name], key, f"{origin}.{name}")
    for name in TABLES["split_capacitors"]:
        if not isinstance(sizes[name]["count"], int):
            raise design.DesignError(f"{origin}.{name}: count is {sizes[name]['count']!r}, not a whole number")


def start_sizes(path=START_FILE):
    try:
        sizes = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise design.DesignError(f"{path}: {error}") from None
    check(sizes, str(path))
    return sizes


def sizes(point):
    if "vbias" not in point:
        raise design.DesignError("the design point has no [vbias] tables; run `make size`")
    check(point["vbias"], "design point vbias")
    return point["vbias"]


def render(point, probe=False):
    """The generator's subcircuit; the probe copy brings every loop's break point out as two ports."""
    name = "vbias_probe" if probe else "vbias"
    template = cells.environment().get_template("vbias.spice.j2")
    return template.render(name=name, cell=sizes(point), probe=probe)


def probe_ports():
    return " ".join(net for pair in LOOPS.values() for net in pair)


def draw(layout, point):
    from pacsink.cells import vbias_layout

    return vbias_layout.draw_vbias(layout, point)


CELLS = (cells.Cell("vbias", render, draw),)
