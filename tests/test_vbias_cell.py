import copy
import re
from collections import Counter

import jinja2
import pytest

from pacsink import design, ngspice
from pacsink import vbias_size as vs
from pacsink.cells import icell, vbias

GRID_UM = 0.005
L_MIN_UM = 0.45
OWN_CELLS = ("icell", "icell_dummy", "vbias", "vbias_probe")
ADDED = {net for pair in vbias.LOOPS.values() for net in pair if net.endswith(("_drive", "_gate"))}

DECK = """* vbias and full scale of the generator at tt and 27 C
{libraries}
.temp 27
.option klu
{cells}
xdut vbias vcasc bias2 0 0 avdd dvdd 0 vbias
cline vbias 0 13p
xcell iout vbias vcasc 0 dvdd dvdd dvdd 0 icell
vload avdd nload 0
rload nload iout 255k
va avdd 0 3.3
vd dvdd 0 1.2
vb2 bias2 0 1.2
* the bandgap also has a state without current, so the operating point starts near the live one
.nodeset v(xdut.vbg)=1.04 v(vbias)=0.79 v(vcasc)=1.52
.control
op
let vbias_v = v(vbias)
let full_scale_ma = 255 * i(vload) * 1e3
print vbias_v full_scale_ma
.endc
.end
"""


@pytest.fixture(scope="module")
def generator():
    point = design.load()
    point.setdefault("vbias", vbias.start_sizes())
    return point


@pytest.fixture(scope="module")
def netlist(generator):
    return vbias.render(generator)


@pytest.fixture(scope="module")
def probe(generator):
    return vbias.render(generator, probe=True)


def header(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


def instances(text):
    """Name, nets, model and parameters of every instance line."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        plain = [token for token in tokens if "=" not in token]
        found.append((plain[0], plain[1:-1], plain[-1], params))
    return found


def nets(text):
    return {net for _, connected, _, _ in instances(text) for net in connected}


def mos(text):
    return {name: params for name, _, model, params in instances(text) if model.startswith("sg13_hv_")}


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def off_grid(text):
    bad = []
    for name, params in mos(text).items():
        finger = microns(params["w"]) / int(params["ng"])
        if abs(finger / GRID_UM - round(finger / GRID_UM)) > 1e-6 or microns(params["l"]) < L_MIN_UM:
            bad.append(f"{name} w={params['w']} ng={params['ng']} l={params['l']}")
    return bad


# PORTS AND DEVICES
def test_ports_in_order(netlist):
    assert header(netlist) == [".subckt", "vbias", *vbias.PORTS]
    assert vbias.PORTS == ("vbias", "vcasc", "bias2", "bias1", "bias0", "avdd", "dvdd", "vss")
    assert netlist.rstrip().endswith(".ends vbias")


def test_probe_ports_in_order(probe):
    assert header(probe) == [".subckt", "vbias_probe", *vbias.PORTS, *vbias.probe_ports().split()]
    assert probe.rstrip().endswith(".ends vbias_probe")


def test_device_count_by_model(netlist):
    counts = Counter(model for _, _, model, _ in instances(netlist))
    assert counts["npn13G2"] == 9
    assert counts["rppd"] == 39
    assert counts["cap_cmim"] == 8  # Ccompensate, Cstart, Crep, Cfilter, Ccasc and Czero1 to Czero3
    assert counts["icell"] == 3


def test_replicas_are_repeated_instances(netlist):
    replicas = [(name, connected) for name, connected, model, _ in instances(netlist) if model == "icell"]
    assert [name for name, _ in replicas] == ["Xreplica1", "Xreplica2", "Xreplica3"]
    assert len({tuple(connected) for _, connected in replicas}) == 1
    for name, _, model, params in instances(netlist):
        if model in OWN_CELLS:
            assert "m" not in {key.lower() for key in params}, name


def test_mos_on_grid(netlist, probe):
    assert mos(netlist)
    assert off_grid(netlist) == []
    assert off_grid(probe) == []


def test_searched_widths_on_grid(generator):
    point = copy.deepcopy(generator)
    values = vs.start_values(point["vbias"])
    values["stage_ua"] = 118.0
    point["vbias"] = vs.make_sizes(values, point["vbias"])
    assert off_grid(vbias.render(point)) == []


def test_leg_units(generator, netlist):
    devices = mos(netlist)
    sizes = generator["vbias"]
    for leg, units in (("legbase", 16), ("leg0", 1), ("leg1", 2), ("leg2", 4)):
        for device, group in ((f"XM{leg}", "Mleg"), (f"XM{leg}cascode", "Mlegcascode")):
            assert int(devices[device]["ng"]) == units
            assert microns(devices[device]["w"]) == pytest.approx(units * sizes[group]["w_um"])


# PROBE COPY
def test_probe_opens_every_loop(netlist, probe):
    normal, opened = nets(netlist), nets(probe)
    assert len(ADDED) == len(vbias.LOOPS)
    assert not normal & ADDED
    for drive, driven in vbias.LOOPS.values():
        assert drive != driven
        assert {drive, driven} <= opened
        assert len({drive, driven} & normal) == 1


def test_probe_differs_only_at_the_breaks(netlist, probe):
    partner = {}
    for drive, driven in vbias.LOOPS.values():
        new, old = (drive, driven) if drive in ADDED else (driven, drive)
        partner[new] = old
    joined = [(name, [partner.get(net, net) for net in connected], model, params)
              for name, connected, model, params in instances(probe)]
    assert joined == instances(netlist)
    assert instances(probe) != instances(netlist)


# INPUTS
@pytest.mark.parametrize("probe_copy", [False, True])
def test_point_without_vbias_fails(generator, probe_copy):
    point = {key: value for key, value in generator.items() if key != "vbias"}
    with pytest.raises(design.DesignError, match="make size"):
        vbias.render(point, probe=probe_copy)


def test_garbled_start_file_fails(tmp_path):
    path = tmp_path / "vbias_start.toml"
    path.write_text(vbias.START_FILE.read_text().replace("[Msink]", "[Msink"))
    with pytest.raises(design.DesignError, match="vbias_start.toml"):
        vbias.start_sizes(path)


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(design.DesignError):
        vbias.start_sizes(tmp_path / "absent.toml")


def test_start_file_without_a_device_fails(generator, tmp_path):
    path = tmp_path / "vbias_start.toml"
    path.write_text(vbias.START_FILE.read_text().replace("[Mshunt]", "[Mshunt_old]"))
    with pytest.raises(design.DesignError, match="Mshunt"):
        vbias.start_sizes(path)


@pytest.mark.parametrize("count", ["count = 0", "count = 2.5", "# no count"])
def test_split_capacitor_needs_a_whole_count(tmp_path, count):
    path = tmp_path / "vbias_start.toml"
    text = vbias.START_FILE.read_text()
    start = text.index("[Czero]\n")
    end = text.index("\n[", start)
    block = re.sub(r"^count = \d+$", count, text[start:end], flags=re.M)
    assert block != text[start:end]
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(design.DesignError, match="Czero: count"):
        vbias.start_sizes(path)


# OPERATING POINT
def test_vbias_and_full_scale_at_tt(kit, generator, tmp_path):
    deck = DECK.format(libraries="\n".join(kit.block_lines("tt", "typ")),
                       cells=icell.render(generator) + vbias.render(generator))
    result = ngspice.run(deck, tmp_path / "op", kit, ("vbias_v", "full_scale_ma"))
    assert 0.7 < result["vbias_v"] < 0.9
    # the searched trim segment shares the rppd spread between the corners, 1.3% low at tt
    error = generator.get("vbias_full_scale", {}).get("tt", {}).get("error_pct", 0.0)
    assert result["full_scale_ma"] == pytest.approx(vs.FULL_SCALE_MA * (1 + error / 100), rel=0.005)
