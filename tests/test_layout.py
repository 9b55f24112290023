import copy

import klayout.db as klayout_db
import pytest

from pacsink import capacitance, cells, design, layout, netlist
from pacsink.cells import icell

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}


def large_sink(point):
    point = copy.deepcopy(point)
    cell = point["icell"]
    cell["sink"] = {"w_um": 16.0, "l_um": 3.0, "ng": 2}
    cell["cancel"] = {"w_um": 8.0, "l_um": 3.0, "ng": 1}
    cell["switch"] = {"w_um": 6.0, "l_um": 0.45, "ng": 2}
    return point


@pytest.fixture(scope="module")
def built(point, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    layout.build(point, out)
    return out


def read(path):
    gds = klayout_db.Layout()
    gds.read(str(path))
    return gds, gds.top_cells()


def labels_on_metal(path):
    gds, tops = read(path)
    assert len(tops) == 1
    top = tops[0]
    found = {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        if info.datatype != layout.TEXT_DATATYPE or info.layer not in METALS:
            continue
        metal = klayout_db.Region(top.begin_shapes_rec(gds.layer(info.layer, 0)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                spot = klayout_db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                if not (metal & klayout_db.Region(spot)).is_empty():
                    found[shape.text.string] = METALS[info.layer]
    return found


def ports(point):
    header = next(line for line in netlist.render_icell(point).splitlines() if line.startswith(".subckt icell "))
    return header.split()[2:]


def test_both_cells_written(built):
    assert (built / "icell.gds").stat().st_size > 0
    assert (built / "icell_dummy.gds").stat().st_size > 0


def test_every_registered_cell_written(built):
    assert sorted(path.name for path in built.glob("*.gds")) == sorted(f"{name}.gds" for name in cells.registry())


def test_hv_row_fit_of_the_design_point_and_a_wide_row(point):
    fit = icell.hv_fit(point["icell"])
    assert fit["row_slack_um"] >= 0
    assert min(fit["finger_slack_um"].values()) >= 0
    wide = copy.deepcopy(point["icell"])
    wide["sink"] = {"w_um": 8.0, "l_um": 6.0, "ng": 2}
    assert icell.hv_fit(wide)["row_slack_um"] < 0


def test_every_port_labelled_on_metal(point, built):
    found = labels_on_metal(built / "icell.gds")
    assert set(ports(point)) <= set(found)
    assert set(labels_on_metal(built / "icell_dummy.gds")) == {"vss"}


def test_track_labels_sit_on_their_tracks(built):
    found = labels_on_metal(built / "icell.gds")
    for name in ("vbias", "vcasc", "row_n", "prev_n", "dvdd", "iout", "col_n"):
        assert found[name] == layout.tracks()[name]["layer"]


@pytest.mark.parametrize("variant", ["design point", "large sink"])
def test_cell_box_is_the_pitch(point, tmp_path, variant):
    if variant == "large sink":
        point = large_sink(point)
    layout.build(point, tmp_path)
    for name in ("icell", "icell_dummy"):
        gds, tops = read(tmp_path / f"{name}.gds")
        box = tops[0].dbbox()
        assert (box.left, box.bottom) == (0, 0)
        assert box.right == pytest.approx(layout.WIDTH)
        assert box.top == pytest.approx(layout.HEIGHT)


@pytest.mark.parametrize("value", [None, "8u", True])
def test_bad_size_is_refused(point, tmp_path, value):
    broken = copy.deepcopy(point)
    if value is None:
        del broken["icell"]["sink"]["w_um"]
    else:
        broken["icell"]["sink"]["w_um"] = value
    with pytest.raises(design.DesignError, match=r"icell\.sink\.w_um"):
        layout.build(broken, tmp_path)
    assert not (tmp_path / "icell.gds").exists()


def test_missing_device_table_is_refused(point, tmp_path):
    broken = copy.deepcopy(point)
    del broken["icell"]["cascode"]
    with pytest.raises(design.DesignError, match=r"icell\.cascode"):
        layout.build(broken, tmp_path)


def test_sink_taller_than_the_pitch_is_refused(point, tmp_path):
    broken = copy.deepcopy(point)
    broken["icell"]["sink"] = {"w_um": 30.0, "l_um": 2.0, "ng": 1}
    with pytest.raises(layout.LayoutError, match=r"icell\.sink"):
        layout.build(broken, tmp_path)


def test_command_reports_a_bad_design_file(tmp_path, capsys):
    bad = tmp_path / "point.toml"
    bad.write_text('[icell.sink]\nw_um = "wide"\n')
    assert layout.main(["--design", str(bad), "--out", str(tmp_path)]) == 1
    assert "icell" in capsys.readouterr().err


# IOUT COLLECTOR
def region(cell, layer, net):
    found = klayout_db.Region()
    for name, shapes in cell.nets[layer]:
        if name == net:
            found += shapes
    return found


@pytest.fixture(scope="module")
def drawn(built):
    return capacitance.Cell(built / "icell.gds")


def test_collector_runs_edge_to_edge_on_its_track(drawn):
    track = layout.tracks()["iout"]
    d = drawn.dbu
    column = klayout_db.Region(klayout_db.Box(round(track["low"] / d), 0, round(track["high"] / d), round(layout.HEIGHT / d)))
    assert track["layer"] == "Metal4"
    assert (column - drawn.net["Metal4"]).is_empty()


def test_plate_is_open_a_micron_around_the_collector_below_the_band(drawn):
    track = layout.tracks()
    d = drawn.dbu
    low, high = round(track["iout"]["low"] / d), round(track["iout"]["high"] / d)
    band_low, band_high = round(track["shield"]["low"] / d), round(track["shield"]["high"] / d)
    plate = region(drawn, "Metal3", "vss")
    pitch = round(layout.WIDTH / d)
    row = plate + plate.moved(pitch, 0) + plate.moved(-pitch, 0)
    margin = round(1.0 / d)
    assert (row & klayout_db.Region(klayout_db.Box(low - margin, 0, high + margin, band_low))).is_empty()
    assert (klayout_db.Region(klayout_db.Box(low, band_low, high, band_high)) - plate).is_empty()


@pytest.mark.parametrize("variant", ["design point", "large sink"])
def test_collector_near_vbias_and_vcasc_only_over_the_shield(point, tmp_path, variant):
    if variant == "large sink":
        point = large_sink(point)
    layout.build(point, tmp_path)
    cell = capacitance.Cell(tmp_path / "icell.gds")
    reach = cell.net["Metal4"].sized(round(icell.PLATE_COVER / cell.dbu))
    shield = region(cell, "Metal3", "vss")
    assert not (reach & region(cell, "Metal2", "vcasc")).is_empty()
    for layer in ("GatPoly", "Metal1", "Metal2"):
        for net in ("vbias", "vcasc"):
            below = reach & region(cell, layer, net)
            assert (below - shield).is_empty(), f"{net} on {layer} beside the collector without the shield"


def test_dummy_has_the_same_shield(built):
    sheets = []
    for name in ("icell", "icell_dummy"):
        gds, tops = read(built / f"{name}.gds")
        sheets.append(klayout_db.Region(tops[0].begin_shapes_rec(gds.layer(30, 0))).merged())
    assert (sheets[0] ^ sheets[1]).is_empty()


def test_collector_beside_the_cascode_gates_is_refused(point, tmp_path, monkeypatch):
    seen = {}
    draw_shield = icell.draw_shield

    def spy(canvas, track, hv, risers):
        nearest = max(segment.x for segment in risers) + layout.LINE / 2
        seen["limit"] = max(nearest, hv.cascode.gates[-1][1]) + icell.PLATE_COVER
        return draw_shield(canvas, track, hv, risers)

    def column_at(low):
        def tracks(width=None, height=None):
            result = layout.tracks(width, height)
            result["iout"] = dict(result["iout"], low=low, high=layout.snap(low + layout.COLUMN_WIDTH["iout"]))
            return result

        return tracks

    monkeypatch.setattr(icell, "draw_shield", spy)
    layout.build(point, tmp_path)
    limit = layout.snap(seen["limit"])
    assert limit < layout.tracks()["iout"]["low"]
    monkeypatch.setattr(icell, "tracks", column_at(limit))
    layout.build(point, tmp_path)
    monkeypatch.setattr(icell, "tracks", column_at(limit - layout.GRID))
    with pytest.raises(layout.LayoutError, match="comes within 0.2 um of the cascode gates or the vcasc riser"):
        layout.build(point, tmp_path)
