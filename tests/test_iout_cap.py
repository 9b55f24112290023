import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from pacsink import benches, capacitance, design, kit, netlist

ROOT = design.ROOT
CONFIG = "signoff/csdac8.toml"


def kit_env():
    return {**os.environ, "PDK": "ihp-sg13g2"}


@pytest.fixture(scope="module")
def tech():
    return capacitance.read_tech(capacitance.tech_file())


@pytest.fixture
def extract_copy(tmp_path):
    """A copy of the kit's top tech file and its extract section, to be spoiled by a test."""
    source = capacitance.tech_file()
    top = tmp_path / source.name
    top.write_text(source.read_text())
    extract = tmp_path / "ihp-sg13g2-extract.tech"
    extract.write_text((source.parent / extract.name).read_text())
    for line in top.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "include" and not (tmp_path / f"{words[1]}.tech").exists():
            (tmp_path / f"{words[1]}.tech").write_text("")
    return top, extract


# TECH FILE
def test_kit_values(tech):
    assert tech.sidehalo_um == 8
    assert tech.areacap["Metal4"] == 8.948
    assert tech.perimeter["Metal4"] == 29.083
    assert tech.overlap[("Metal4", "Metal3")] == 67.225
    assert tech.sideoverlap[("Metal4", "Metal3")] == 49.537
    assert tech.sideoverlap[("Metal3", "Metal4")] == 40.019
    assert tech.sidewall["Metal1"] == (28.735, -0.057)
    assert tech.overlap[("Metal1", "hvdiff")] == 57.702


def test_corner_variants_read_their_own_block():
    path = capacitance.tech_file()
    high = capacitance.read_tech(path, "hrhc")
    low = capacitance.read_tech(path, "lrlc")
    assert low.areacap["Metal4"] == 8.143 < capacitance.read_tech(path).areacap["Metal4"] < high.areacap["Metal4"] == 9.736


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="no such technology file"):
        capacitance.read_tech(tmp_path / "nokit.tech")


def test_missing_include_fails(extract_copy):
    top, extract = extract_copy
    extract.unlink()
    with pytest.raises(capacitance.CapacitanceError, match="ihp-sg13g2-extract.tech: no such technology file"):
        capacitance.read_tech(top)


def test_missing_layer_fails(extract_copy):
    top, extract = extract_copy
    extract.write_text("\n".join(line for line in extract.read_text().splitlines() if "allm4" not in line))
    with pytest.raises(capacitance.CapacitanceError, match="no defaultareacap of Metal4"):
        capacitance.read_tech(top)


def test_garbled_number_fails(extract_copy):
    top, extract = extract_copy
    text = extract.read_text()
    assert text.count(" defaultareacap     allm4 metal4 8.948") == 1
    extract.write_text(text.replace(" defaultareacap     allm4 metal4 8.948", " defaultareacap     allm4 metal4 8.9x8"))
    with pytest.raises(capacitance.CapacitanceError, match=r"extract.tech:\d+: '8.9x8' is not a number"):
        capacitance.read_tech(top)


def test_value_left_off_fails(extract_copy):
    top, extract = extract_copy
    extract.write_text(extract.read_text().replace(" defaultperimeter   allm3 metal3 31.352", " defaultperimeter   allm3 metal3", 1))
    with pytest.raises(capacitance.CapacitanceError, match="is missing a value"):
        capacitance.read_tech(top)


def test_file_without_extract_section_fails(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("tech\n format 35\n nokit\nend\n")
    with pytest.raises(capacitance.CapacitanceError, match="no extract section"):
        capacitance.read_tech(path)


# EXTRACTED NETLIST
NETLIST = """* icell
.subckt icell iout vbias vcasc vss
Rw0 iout iout__label6xt0 34.4
Cw0 iout__label6xt0 vss 2.0f
Cw1 ncas__a_1 iout__label6xt0 {ncas}
Cw2 iout iout__label6xt0 5e-15
Cw3 vcasc__label1xt0 vss 9e-15
Cw4 vcasc__label1xt0 iout 1.5e-16
.ends icell
"""


def test_extracted_capacitors_on_iout(tmp_path):
    path = tmp_path / "icell.spice"
    path.write_text(NETLIST.format(ncas="2.8e-16"))
    nets = capacitance.extracted_by_port(path)
    assert nets["vss"] == pytest.approx(2.0e-15)
    assert nets["vcasc"] == pytest.approx(1.5e-16)
    assert nets["unlabelled"] == pytest.approx(2.8e-16)
    assert capacitance.extracted_wiring(path) == pytest.approx(2.43e-15)


@pytest.mark.parametrize("value", ["2.8x-16", "fast"])
def test_garbled_capacitor_fails(tmp_path, value):
    path = tmp_path / "icell.spice"
    path.write_text(NETLIST.format(ncas=value))
    with pytest.raises(capacitance.CapacitanceError, match=r"icell.spice:5: .* is not a SPICE number"):
        capacitance.extracted_wiring(path)


def test_netlist_without_iout_capacitors_fails(tmp_path):
    path = tmp_path / "icell.spice"
    path.write_text(".subckt icell iout vss\nCw0 a vss 1f\n.ends icell\n")
    with pytest.raises(capacitance.CapacitanceError, match="no capacitor on iout"):
        capacitance.extracted_wiring(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "icell.spice"
    path.write_text(NETLIST.format(ncas="2.8e-16").replace("icell", "nocell"))
    with pytest.raises(capacitance.CapacitanceError, match=r"no \.subckt icell"):
        capacitance.extracted_by_port(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="no extracted netlist"):
        capacitance.extracted_wiring(tmp_path / "icell.spice")


# AGREEMENT
@pytest.mark.parametrize("hand, extracted, holds", [
    (2.0, 2.0 * 1.249, True),
    (2.0, 2.0 * 1.251, False),
    (2.0 * 1.249, 2.0, True),
    (2.0, 2.0 * 0.751, True),
    (2.0, 2.0 * 0.749, False),
    (2.0, 4.0, False),
    (4.0, 2.0, False),
])
def test_agreement_limit(hand, extracted, holds):
    assert capacitance.agrees(hand, extracted, 0.25) is holds


@pytest.mark.parametrize("hand, extracted", [(0.0, 2.0), (2.0, 0.0), (-1.0, 2.0)])
def test_agreement_needs_two_positive_figures(hand, extracted):
    with pytest.raises(capacitance.CapacitanceError, match="must be positive"):
        capacitance.agrees(hand, extracted, 0.25)


# HAND CALCULATION ON DRAWN SHAPES
def draw(path, boxes, label=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("icell")
    for (number, datatype), (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    if label:
        top.shapes(layout.layer(50, 25)).insert(db.DText("iout", 0.1, 10.0))
    layout.write(str(path))
    return path


def total_ff(parts, kind=None, other=None):
    return sum(p.farads for p in parts if (kind is None or p.kind == kind) and (other is None or p.other == other)) * 1e15


def test_lone_strip_is_area_and_perimeter(tmp_path, tech):
    parts = capacitance.iout_wiring(draw(tmp_path / "strip.gds", [((50, 0), (0, 0, 0.2, 20))]), tech)
    expected = tech.areacap["Metal4"] * 0.2 * 20 + tech.perimeter["Metal4"] * 40.4
    assert total_ff(parts) == pytest.approx(expected * 1e-3, rel=1e-9)


def test_strip_over_a_plate(tmp_path, tech):
    shapes = [((50, 0), (0, 0, 0.2, 20)), ((30, 0), (-20, -20, 20.2, 40))]
    parts = capacitance.iout_wiring(draw(tmp_path / "plate.gds", shapes), tech)
    reach = 2 / math.pi * math.atan(tech.sidehalo_um / tech.height("Metal4", "Metal3"))
    to_plate = tech.overlap[("Metal4", "Metal3")] * 4.0 + tech.sideoverlap[("Metal4", "Metal3")] * 40.4 * reach
    beyond = 1 - 2 / math.pi * math.atan(tech.sidehalo_um / tech.height("Metal4"))
    assert total_ff(parts, other="Metal3") == pytest.approx(to_plate * 1e-3, rel=1e-9)
    assert total_ff(parts, other="substrate") == pytest.approx(tech.perimeter["Metal4"] * 40.4 * beyond * 1e-3, rel=1e-9)


@pytest.mark.parametrize("gap", [0.5, 1.0])
def test_neighbour_takes_the_sidewall(tmp_path, tech, gap):
    shapes = [((50, 0), (0, 0, 0.2, 20)), ((50, 0), (0.2 + gap, 0, 0.4 + gap, 20))]
    parts = capacitance.iout_wiring(draw(tmp_path / "pair.gds", shapes), tech)
    value, offset = tech.sidewall["Metal4"]
    assert total_ff(parts, kind="sidewall") == pytest.approx(value * 20 / (gap + offset) * 1e-3, rel=1e-9)


def test_layout_without_iout_label_fails(tmp_path, tech):
    path = draw(tmp_path / "bare.gds", [((50, 0), (0, 0, 0.2, 20))], label=False)
    with pytest.raises(capacitance.CapacitanceError, match="no iout label"):
        capacitance.iout_wiring(path, tech)


def test_slanted_edge_fails(tmp_path, tech):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("icell")
    top.shapes(layout.layer(50, 0)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(0, 20), db.DPoint(0.2, 20), db.DPoint(1.2, 0)]))
    top.shapes(layout.layer(50, 25)).insert(db.DText("iout", 0.1, 10.0))
    layout.write(str(tmp_path / "slant.gds"))
    with pytest.raises(capacitance.CapacitanceError, match="not Manhattan"):
        capacitance.iout_wiring(tmp_path / "slant.gds", tech)


def test_missing_layout_fails(tmp_path, tech):
    with pytest.raises(capacitance.CapacitanceError, match="no such layout"):
        capacitance.iout_wiring(tmp_path / "icell.gds", tech)


# DRAWN CELL AGAINST ITS EXTRACTION
@pytest.fixture(scope="module")
def drawn_cell():
    gds = ROOT / "build" / "gds" / "icell.gds"
    env = kit_env()
    if not gds.is_file():
        subprocess.run([sys.executable, "-m", "pacsink.layout"], cwd=ROOT, env=env, check=True, timeout=600)
    subprocess.run(["signoff", "extract", CONFIG, "icell"], cwd=ROOT, env=env, check=True, timeout=600,
                   capture_output=True, text=True)
    return gds, ROOT / "build" / "extracted" / "icell.spice"


def test_hand_calculation_matches_the_extraction(drawn_cell, tech):
    gds, extracted = drawn_cell
    parts = capacitance.iout_wiring(gds, tech)
    hand = capacitance.summary(parts)["total_ff"]
    assert capacitance.agrees(hand, capacitance.extracted_wiring(extracted) * 1e15, capacitance.TOLERANCE)
    to_vss = capacitance.by_net(parts)["vss"]
    assert capacitance.agrees(to_vss, capacitance.extracted_by_port(extracted)["vss"], capacitance.TOLERANCE)


def scaled(source, target, factor):
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and any(capacitance.net_of(node) == "iout" for node in words[1:3]):
            words[3] = repr(capacitance.spice_number(words[3]) * factor)
            line = " ".join(words)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("factor, status", [(1.0, 0), (2.0, 1), (0.5, 1)])
def test_report_fails_an_extraction_off_by_two(drawn_cell, tmp_path, capsys, factor, status):
    gds, extracted = drawn_cell
    path = scaled(extracted, tmp_path / "icell.spice", factor)
    assert capacitance.main(["--gds", str(gds), "--extracted", str(path)]) == status
    assert ("more than 25% from the hand calculation" in capsys.readouterr().err) is bool(status)


def test_report_without_extraction_fails(drawn_cell, tmp_path, capsys):
    assert capacitance.main(["--gds", str(drawn_cell[0]), "--extracted", str(tmp_path / "icell.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_column_is_most_of_the_wiring(drawn_cell, tech):
    parts = capacitance.iout_wiring(drawn_cell[0], tech)
    figures = capacitance.summary(parts)
    assert figures["column_ff"] > 2 * figures["stack_ff"]


# CAPACITANCE BENCH
# linear stand-in: vbias sets the current so the servo settles, c1 behind the 34 Ohm of wire
STAND_IN = """.subckt icell iout vbias vcasc row_n prev_n col_n dvdd vss
g1 iout vss vbias vss 10u
r1 iout vss 108meg
r2 iout wire 34
c1 wire vss {farads}
.ends icell
"""


def run_tt(deck, folder, cell):
    pdk = kit.open_kit()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pdk.spiceinit.read_text())
    (folder / "icell.spice").write_text(cell)
    title, body = deck.split("\n", 1)
    lines = [title, *pdk.corner_lines("tt"), ".include icell.spice", ".param vdd=3.3 dvdd=1.2", ".temp 27", body]
    (folder / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, **pdk.environment})
    return result.stdout + result.stderr


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, flags=re.MULTILINE)}


NAMES = ("cout_on_1v3_ff", "cout_on_3v3_ff", "cout_off_1v3_ff", "cout_off_3v3_ff")


@pytest.mark.parametrize("femtofarads", [3.69, 3.71])
def test_bench_reads_a_known_capacitor(tmp_path, point, femtofarads):
    deck = benches.render(point)["icell_cap"]
    log = run_tt(deck, tmp_path, STAND_IN.format(farads=f"{femtofarads}f"))
    found = figures(log)
    for name in NAMES:
        assert found[name] == pytest.approx(femtofarads, rel=1e-4)
        assert (found[name] > 3.7) is (femtofarads > 3.7)


def test_bench_turns_the_cell_off_before_the_off_points(point):
    deck = benches.render(point)["icell_cap"]
    off = deck.index("* OFF")
    for source in ("vrow", "vprev", "vcol"):
        assert deck.index(f"alter {source} dc = dvdd_v") > off
    assert deck.index("cout_on_3v3_ff") < off < deck.index("cout_off_1v3_ff")
    assert "alter vout dc = 1.3" in deck and "alter vout dc = 3.3" in deck


def test_off_cell_is_the_cascode_drain_of_its_operating_point(tmp_path, point):
    # A cell switched off hangs only the cascode's drain junction and gate overlap on iout.
    probe = "@n.xdut.xmcascode.nsg13_hv_nmos"
    deck = benches.render(point)["icell_cap"].replace(".endc", "\n".join([
        "alter vout dc = 1.3",
        "op",
        f"let opsum_off_1v3_ff = ({probe}[cjd] + {probe}[cgdol]) * 1e15",
        "print opsum_off_1v3_ff",
        ".endc",
    ]))
    found = figures(run_tt(deck, tmp_path, netlist.render_icell(point)))
    assert 1.0 < found["cout_off_1v3_ff"] < 3.0
    assert found["cout_off_1v3_ff"] == pytest.approx(found["opsum_off_1v3_ff"], rel=0.01)
    assert found["cout_on_1v3_ff"] > found["cout_on_3v3_ff"]
