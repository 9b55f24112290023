import pytest

from pacsink import placement
from pacsink.placement import (
    NetlistError,
    PlacementError,
    Plan,
    Row,
    centroid,
    common_centroid,
    interdigitate,
    spread,
    stack_tracks,
)

BLOCK = """* test block
.subckt pair out inp avdd vss
XM1 out inp vss vss sg13_hv_nmos w=2u l=1u ng=2
XM2 out out avdd avdd sg13_hv_pmos w=4u
+ l=1u ng=2
XQ1 vss vss out vss npn13G2 Nx=1 m=2
XR1 inp vss vss rppd w=0.5u l=20u b=1
XC1 out vss cap_cmim w=10u l=10u
Xrep out inp vss icell
.ends pair
"""


def parse(text, **options):
    return placement.parse(text, {"icell": ["iout", "vbias", "vss"]}, **options)


def test_parser_reads_every_kind():
    circuit = parse(BLOCK)
    assert circuit.ports == ["out", "inp", "avdd", "vss"]
    m2 = circuit.elements["XM2"]
    assert m2.kind == "pmosHV"
    assert m2.nets == {"d": "out", "g": "out", "s": "avdd", "b": "avdd"}
    assert m2.um("w") == pytest.approx(4.0)
    assert circuit.elements["XQ1"].multiplier == 2
    assert circuit.elements["XR1"].nets == {"1": "inp", "2": "vss", "bn": "vss"}
    assert circuit.elements["XC1"].nets == {"PLUS": "out", "MINUS": "vss"}
    assert circuit.elements["Xrep"].kind == "icell"


@pytest.mark.parametrize(
    "line, message",
    [
        ("XM3 out inp vss vss sg13_hv_nmos w=2q l=1u", "not a number"),
        ("XM3 out inp vss vss sg13_hv_nmos w= l=1u", "garbled"),
        ("XM3 out inp vss vss nfet_01v8 w=2u l=1u", "neither a kit device"),
        ("XM3 out inp vss sg13_hv_nmos w=2u l=1u", "has 3 nets, expected 4"),
        ("XM3 out inp vss vss sg13_hv_nmos l=1u", "needs w="),
        ("M3 out inp vss vss sg13_hv_nmos w=2u l=1u", "not an X instance"),
        ("XR2 inp vss vss rppd w=0.5u l=20u m=1.5", "not a positive integer"),
    ],
)
def test_parser_refuses_bad_lines(line, message):
    text = BLOCK.replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(NetlistError, match=message):
        parse(text)


def test_port_without_terminal_fails():
    text = BLOCK.replace(".subckt pair out inp avdd vss", ".subckt pair out inp avdd vss spare")
    with pytest.raises(NetlistError, match="port spare"):
        parse(text)


def test_missing_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        parse(BLOCK.replace(".ends pair\n", ""))


@pytest.mark.parametrize(
    "groups, rows, columns",
    [
        ({"a": 1, "b": 8}, 3, 3),
        ({"b": 8, "a": 1}, 3, 3),
        ({"a": 2, "b": 6}, 2, 4),
        ({"b": 6, "a": 2}, 2, 4),
        ({"a": 4, "b": 12}, 4, 4),
        ({"a": 2, "b": 4}, 1, 6),
        ({"a": 3, "b": 2}, 3, 3),
    ],
)
def test_every_group_centred(groups, rows, columns):
    grid = common_centroid(groups, rows, columns)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for name, count in groups.items():
        assert sum(line.count(name) for line in grid) == count
        assert centroid(grid, name) == pytest.approx(centre)


def test_single_unit_sits_in_the_centre():
    assert common_centroid({"a": 1, "b": 8}, 3, 3)[1][1] == "a"
    assert common_centroid({"b": 8, "a": 1}, 3, 3)[1][1] == "a"


def test_interleaved_row():
    row = interdigitate({"a": 2, "b": 4})
    assert sorted(row) == ["a", "a", "b", "b", "b", "b"]
    assert centroid([row], "a") == centroid([row], "b") == (0, 2.5)


def test_two_odd_groups_fail():
    with pytest.raises(PlacementError, match="odd unit counts"):
        common_centroid({"a": 3, "b": 3}, 2, 3)


def test_device_left_out_of_the_plan_fails():
    circuit = parse(BLOCK)
    plan = Plan(rows=[Row(["XM1", "XM2", "XQ1", "XQ1", "XR1", "XC1"])])
    with pytest.raises(PlacementError, match="does not place Xrep"):
        placement.expand(circuit, plan)


def test_unknown_device_in_the_plan_fails():
    circuit = parse(BLOCK)
    plan = Plan(rows=[Row(["XM1", "XM2", "XQ1", "XQ1", "XR1", "XC1", "Xrep", "XM9"])])
    with pytest.raises(PlacementError, match="XM9"):
        placement.expand(circuit, plan)


def test_net_with_one_terminal_fails():
    text = """.subckt lonely out vss
XM1 out gate vss vss sg13_hv_nmos w=2u l=1u
XM2 out out vss vss sg13_hv_nmos w=2u l=1u
.ends lonely
"""
    import klayout.db as db

    circuit = placement.parse(text)
    layout = db.Layout()
    with pytest.raises(PlacementError, match="gate"):
        placement.draw_block(layout, circuit, Plan(rows=[Row(["XM1", "XM2"])]))


def test_resistor_segments_chain():
    circuit = parse(BLOCK.replace("b=1", "b=0"))
    units = placement._units(circuit.elements["XR1"], 4)
    assert [u.nets["1"] for u in units] == ["inp", "XR1_1", "XR1_2", "XR1_3"]
    assert [u.nets["2"] for u in units] == ["XR1_1", "XR1_2", "XR1_3", "vss"]
    assert all(u.size["l"] == pytest.approx(5.0) for u in units)


def test_resistor_segments_stay_on_grid():
    circuit = parse(BLOCK.replace("l=20u b=1", "l=97u b=0"))
    units = placement._units(circuit.elements["XR1"], 3)
    lengths = [u.size["l"] for u in units]
    assert sum(lengths) == pytest.approx(97.0)
    assert all(round(length * 100) == pytest.approx(length * 100) for length in lengths)


def test_spread_allows_odd_groups():
    row = spread({"a": 5, "b": 17})
    assert row.count("a") == 5 and row.count("b") == 17
    assert abs(centroid([row], "a")[1] - 10.5) <= 0.5
    assert "a" not in row[:2] and "a" not in row[-2:]


def test_tracks_share_levels_within_their_group():
    plan = Plan(rows=[], wide={"vss": 1.0}, noisy=("sel",))
    spans = {"a": (0.0, 5.0), "b": (5.5, 9.0), "c": (4.0, 6.0), "sel": (10.0, 12.0), "vss": (0.0, 12.0)}
    tracks, top = stack_tracks(spans, plan, 0.0)
    assert tracks["a"] == tracks["b"]
    assert tracks["c"][0] > tracks["a"][0]
    assert tracks["sel"][1] < tracks["vss"][0] < tracks["a"][0]
    assert top == pytest.approx(max(high for _, high in tracks.values()))


def test_sub_cell_from_the_same_layout_and_tall_well(point):
    import klayout.db as db

    from pacsink.cells import icell

    text = """.subckt tall out vbias avdd dvdd vss
XP1 out vbias avdd avdd sg13_hv_pmos w=24u l=1u ng=1
XN1 out vbias vss vss sg13_hv_nmos w=1u l=1u ng=1
Xrep out vbias out vss vss vss dvdd vss icell
.ends tall
"""
    ports = ["iout", "vbias", "vcasc", "row_n", "prev_n", "col_n", "dvdd", "vss"]
    circuit = placement.parse(text, {"icell": ports})
    layout = db.Layout()
    layout.dbu = 0.001
    placement._load_kit()
    replica = icell.draw_icell(layout, point)
    plan = Plan(rows=[Row(["XN1"]), Row(["XP1"]), Row(["Xrep"])], wide={"avdd": 1.0, "vss": 1.0})
    block = placement.draw_block(layout, circuit, plan, {"icell": replica})
    children = [instance.cell_index for instance in block.cell.each_inst()]
    assert replica.cell_index() in children
    assert sum(1 for index in children if layout.cell(index).name.startswith("ntap1")) == 2


def test_block_draws_the_shield_trunk():
    import klayout.db as db

    text = """.subckt fenced out bias vss
XM1 out bias vss vss sg13_hv_nmos w=2u l=1u ng=1
XM2 out out bias vss sg13_hv_nmos w=2u l=1u ng=1
.ends fenced
"""
    circuit = placement.parse(text)
    layout = db.Layout()
    layout.dbu = 0.001
    plan = Plan(rows=[Row(["XM1"]), Row(["XM2"])], wide={"vss": 1.0}, guarded=("bias",))
    block = placement.draw_block(layout, circuit, plan)
    order = sorted(block.trunks, key=lambda net: block.trunks[net][0])
    assert order[order.index("bias") - 1] == placement.SHIELD
    assert order[order.index("bias") + 1] == "vss"
    assert all(placement.SHIELD in channel.tracks for channel in block.channels)
