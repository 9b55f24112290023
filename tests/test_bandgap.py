import dataclasses
import shutil

import pytest

from pacsink import bandgap, design, ngspice
from pacsink.cells import icell, vbias

DECK = """* bandgap voltage and reference current of the generator at tt and 27 C
{libraries}
.temp 27
.option klu
{cells}
xdut vbias vcasc bias2 0 0 avdd dvdd 0 vbias
cline vbias 0 13p
va avdd 0 3.3
vd dvdd 0 1.2
vb2 bias2 0 1.2
vseg20 seg20 0 1
xseg20 seg20 0 0 rppd w={ptat_w}u l={ptat_l}u b=0
vconvert convert 0 1
xconvert convert 0 0 rppd w={convert_w}u l={convert_l}u b=0
vtrim trim 0 1
xtrim trim 0 0 rppd w={trim_w}u l={trim_l}u b=0
* the bandgap also has a state without current, so the operating point starts near the live one
.nodeset v(xdut.vbg)=1.04 v(vbias)=0.79 v(vcasc)=1.52
.control
option reltol=1e-6
op
let vbg_v = v(xdut.vbg)
let segment_ohm = 1 / (-i(vseg20))
let convert_ohm = 1 / (-i(vconvert))
let trim_ohm = 1 / (-i(vtrim))
print vbg_v segment_ohm convert_ohm trim_ohm
.endc
.end
"""


@pytest.fixture(scope="module")
def generator():
    point = design.load()
    point.setdefault("vbias", vbias.start_sizes())
    return point


@pytest.fixture(scope="module")
def simulated(kit, generator, tmp_path_factory):
    sizes = generator["vbias"]
    deck = DECK.format(
        libraries="\n".join(kit.block_lines("tt", "typ")),
        cells=icell.render(generator) + vbias.render(generator),
        ptat_w=sizes["Rptat"]["w_um"], ptat_l=sizes["Rptat"]["l_um"],
        convert_w=sizes["Rconvert"]["w_um"], convert_l=sizes["Rconvert"]["l_um"],
        trim_w=sizes["Rconvert_trim"]["w_um"], trim_l=sizes["Rconvert_trim"]["l_um"])
    folder = tmp_path_factory.mktemp("bandgap")
    return ngspice.run(deck, folder / "run", kit, ("vbg_v", "segment_ohm", "convert_ohm", "trim_ohm"))


def test_bandgap_voltage_against_hand_calculation(kit, generator, simulated):
    sizes = generator["vbias"]
    assert sizes["Rptat"]["l_um"] == sizes["Rsum"]["l_um"] and sizes["Rptat"]["w_um"] == sizes["Rsum"]["w_um"]
    npn = bandgap.read_npn(kit, "typ", sizes["Qsmall"]["nx"])
    segment = simulated["segment_ohm"]
    ratio = sizes["Qbig"]["count"] * sizes["Qbig"]["nx"] / sizes["Qsmall"]["nx"]
    hand = bandgap.brokaw(npn, ratio, sizes["Rptat"]["segments"] * segment, sizes["Rsum"]["segments"] * segment)
    first = bandgap.brokaw(npn, ratio, sizes["Rptat"]["segments"] * segment, sizes["Rsum"]["segments"] * segment,
                           base_charge=False)

    # 1041.3 mV simulated; the base charge accounts for 5 mV of it
    assert hand["vbg_v"] == pytest.approx(simulated["vbg_v"], rel=1e-3)
    assert first["vbg_v"] == pytest.approx(simulated["vbg_v"], rel=1e-2)
    assert abs(first["vbg_v"] - simulated["vbg_v"]) > abs(hand["vbg_v"] - simulated["vbg_v"])


def test_reference_current_against_hand_calculation(generator, simulated):
    # 20 leg units of a quarter driver each at setting 4: five times vbg over the conversion string
    sizes = generator["vbias"]
    string = sizes["Rconvert"]["segments"] * simulated["convert_ohm"] + simulated["trim_ohm"]
    hand_ua = 5 * simulated["vbg_v"] / string * 1e6
    nominal_ua = 3 * 2000 / 255 * 1.0
    # the searched trim segment shares the rppd spread between the corners, 1.3% low at tt
    full_scale = generator.get("vbias_full_scale", {}).get("tt", {}).get("error_pct", 0.0)
    assert hand_ua == pytest.approx(nominal_ua * (1 + full_scale / 100), rel=0.005)


def test_ratio_of_one_fails(kit):
    npn = bandgap.read_npn(kit)
    with pytest.raises(bandgap.BandgapError, match="no delta Vbe"):
        bandgap.brokaw(npn, 1, 50e3, 170e3)


def test_negative_resistor_fails(kit):
    npn = bandgap.read_npn(kit)
    with pytest.raises(bandgap.BandgapError, match="r_sum"):
        bandgap.brokaw(npn, 8, 50e3, -170e3)


def test_vbe_beyond_emitter_potential_fails(kit):
    npn = dataclasses.replace(bandgap.read_npn(kit), emitter_potential_v=0.5)
    with pytest.raises(bandgap.BandgapError, match="emitter potential"):
        bandgap.brokaw(npn, 8, 50e3, 170e3)


def test_garbled_model_card_fails(kit, tmp_path):
    models = tmp_path / "models"
    shutil.copytree(kit.models, models, ignore=shutil.ignore_patterns("*mismatch*", "*stat*", "*mos*"))
    library = models / bandgap.HBT_LIBRARY
    text = library.read_text(encoding="latin-1")
    library.write_text(text.replace("+ ver = 5.3", "+ ver = 5.3*"), encoding="latin-1")
    garbled = dataclasses.replace(kit, root=tmp_path)
    (tmp_path / "libs.tech" / "ngspice").mkdir(parents=True)
    shutil.move(models, tmp_path / "libs.tech" / "ngspice" / "models")
    with pytest.raises(bandgap.BandgapError, match="ver"):
        bandgap.read_npn(garbled)


def test_missing_model_fails(kit, tmp_path):
    (tmp_path / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(bandgap.BandgapError, match="no such model library"):
        bandgap.read_npn(dataclasses.replace(kit, root=tmp_path))
