import re

import pytest

from pacsink import design, quiescent, vbias_benches
from pacsink.cells import vbias

# The driver current is vbg over the conversion string plus the npn base currents (about 1 nA here).
# At ff_cold and -40 C the kit's rppd runs some 2.5% below the bcs sheet resistance times the drawn
# squares. 5% still catches a factor of 2, the trim segment left out (+10%) and one segment more or less.
DRIVER_TOLERANCE = 0.05


def rendered():
    return vbias.render(design.load())


def before_ends(text, lines):
    head, tail = text.rsplit(".ends", 1)
    return head + lines + "\n.ends" + tail


def write(folder, text):
    (folder / quiescent.DATA).write_text(text)
    return folder


TERMINALS = [quiescent.Terminal("XMa", 3, "CORE MIRROR"), quiescent.Terminal("XRb", 1, "TARGET AT AVDD - 1.0 V")]


# SUM CHECK
def test_sum_just_inside_both_bounds_passes():
    quiescent.check_sum(100.09e-6, 100e-6)
    quiescent.check_sum(10.049e-6, 10e-6)


def test_sum_just_outside_the_absolute_bound_fails():
    with pytest.raises(quiescent.QuiescentError, match="apart"):
        quiescent.check_sum(100.11e-6, 100e-6)


def test_sum_just_outside_the_relative_bound_fails():
    with pytest.raises(quiescent.QuiescentError, match="apart"):
        quiescent.check_sum(10.051e-6, 10e-6)


# AMMETERS AND BRANCHES
def test_every_terminal_on_avdd_gets_an_ammeter():
    text = rendered()
    netlist, terminals = quiescent.with_ammeters(text)
    devices = [line.split() for line in text.splitlines() if line[:1] in "XxMmRrCc" and line.split()]
    assert len(terminals) == sum(fields.count("avdd") for fields in devices)
    for line in netlist.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("vq_") and fields[0].lower() != ".subckt":
            assert "avdd" not in fields, line
    grouped = quiescent.group(terminals)
    assert "XMmirror1" in grouped["bandgap core"] and "XRtarget" in grouped["target"]
    assert "XMshift" in grouped["filter drive"]  # an nmos drain on avdd


def test_device_added_to_a_known_section_is_counted():
    text = rendered().replace("* FILTER DRIVE", "* FILTER DRIVE\nXCextra shift avdd cap_cmim w=5u l=5u")
    _, terminals = quiescent.with_ammeters(text)
    assert "XCextra" in quiescent.group(terminals)["filter drive"]


def test_device_on_avdd_in_no_branch_fails():
    text = before_ends(rendered(), "* COMPENSATION\nXCextra drive avdd cap_cmim w=5u l=5u")
    _, terminals = quiescent.with_ammeters(text)
    with pytest.raises(quiescent.QuiescentError, match="XCextra .section 'COMPENSATION'"):
        quiescent.group(terminals)


def test_device_above_every_section_fails():
    text = ".subckt vbias a avdd vss\nXMtop a a avdd avdd sg13_hv_pmos w=1u l=1u ng=1\n* BANDGAP CORE\n.ends vbias\n"
    _, terminals = quiescent.with_ammeters(text)
    with pytest.raises(quiescent.QuiescentError, match="XMtop .section 'none'"):
        quiescent.group(terminals)


def test_continued_instance_line_is_read_whole():
    text = ".subckt vbias a avdd vss\n* CORE MIRROR\nXMa a a\n+ avdd avdd sg13_hv_pmos w=1u l=1u ng=1\n.ends vbias\n"
    netlist, terminals = quiescent.with_ammeters(text)
    assert [terminal.position for terminal in terminals] == [3, 4]
    assert "XMa a a avdd_xma_3 avdd_xma_4 sg13_hv_pmos w=1u l=1u ng=1" in netlist


def test_element_of_unknown_form_on_avdd_fails():
    text = ".subckt vbias a avdd vss\n* CORE MIRROR\nQpar a a vss avdd npn13G2\n.ends vbias\n"
    with pytest.raises(quiescent.QuiescentError, match="cannot tell the nodes of Qpar"):
        quiescent.with_ammeters(text)


# RUN OUTPUT
def test_currents_are_read_with_the_source_sign_turned(tmp_path):
    write(tmp_path, "vbg 1.04\nsupply -3e-06\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\n")
    currents = quiescent.read_currents(tmp_path, TERMINALS)
    assert currents == {"supply": 3e-06, "vq_xma_3": 2e-06, "vq_xrb_1": 1e-06}


def test_missing_output_fails(tmp_path):
    with pytest.raises(quiescent.QuiescentError, match="missing"):
        quiescent.read_currents(tmp_path, TERMINALS)


@pytest.mark.parametrize("vbg", [0.94, 1.16, 2.95])
def test_generator_outside_its_live_state_fails(tmp_path, vbg):
    write(tmp_path, f"vbg {vbg}\nsupply -3e-06\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\n")
    with pytest.raises(quiescent.QuiescentError, match="outside the live state"):
        quiescent.read_currents(tmp_path, TERMINALS)


@pytest.mark.parametrize("text, message", [
    ("supply -3e-06\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\n", "rows missing for vbg"),
    ("vbg 1.04\nsupply -3e-06\nvq_xma_3 2e-0x6\nvq_xrb_1 1e-06\n", "cannot read"),
    ("vbg 1.04\nsupply -3e-06\nvq_xma_3 nan\nvq_xrb_1 1e-06\n", "no finite values"),
    ("vbg 1.04\nsupply -3e-06\nvq_xma_3 2e-06\n", "rows missing for vq_xrb_1"),
    ("vbg 1.04\nsupply -3e-06\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\nvq_xother_2 1e-06\n", "not asked for vq_xother_2"),
    ("vbg 1.04\nsupply -3e-06\nvq_xma_3 2e-06\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\n", "vq_xma_3 has 2 rows"),
    ("vbg 1.04\nsupply -3e-06 1\nvq_xma_3 2e-06\nvq_xrb_1 1e-06\n", "supply has 1 rows of \\[2\\] values"),
    ("", "empty"),
])
def test_garbled_output_fails(tmp_path, text, message):
    write(tmp_path, text)
    with pytest.raises(quiescent.QuiescentError, match=message):
        quiescent.read_currents(tmp_path, TERMINALS)


def test_run_that_writes_nothing_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(quiescent, "DECK", re.sub(r'^echo .*$\n', "", quiescent.DECK, flags=re.MULTILINE))
    with pytest.raises(quiescent.QuiescentError, match="missing"):
        quiescent.run(design.load(), tmp_path, kit, temps=(-40,))


def test_design_point_without_the_generator_fails(tmp_path):
    arguments = ["--out", str(tmp_path / "table.md"), "--design", str(design.STARTPOINT_FILE), "--work", str(tmp_path)]
    with pytest.raises(SystemExit, match=r"pacsink quiescent: .*no \[vbias\] tables"):
        quiescent.main(arguments)
    assert not (tmp_path / "table.md").exists()


# REAL RUN
@pytest.fixture(scope="module")
def real(tmp_path_factory, kit):
    return quiescent.run(design.load(), tmp_path_factory.mktemp("quiescent"), kit)


def test_real_run_balances_at_both_temperatures(real):
    results, grouped = real
    assert set(results) == set(quiescent.TEMPS_C)
    assert list(grouped) == list(quiescent.BRANCHES)
    for branches, source in results.values():
        assert source > 0
        assert abs(sum(branches.values()) - source) <= quiescent.SUM_ABSOLUTE_A


def test_table_holds_every_branch_and_both_totals(real):
    results, grouped = real
    text = quiescent.table(results, grouped, quiescent.row_limit())
    for branch in quiescent.BRANCHES:
        assert f"| {branch} | " in text
    assert "| sum of the branches | |" in text and "| AVDD source | |" in text
    assert "| limit of row vbias_quiescent | | 200 | 200 |" in text


def sheet_resistance(kit, section):
    text = (kit.models / "cornerRES.lib").read_text()
    body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return float(re.search(r"rsh_rppd\s*=\s*(\S+)", body.group(1)).group(1))


def test_driver_current_matches_the_hand_calculation(real, kit):
    results, _ = real
    sizes = design.load()["vbias"]
    string, trim = sizes["Rconvert"], sizes["Rconvert_trim"]
    squares = string["segments"] * string["l_um"] / string["w_um"] + trim["l_um"] / trim["w_um"]
    hand = vbias_benches.BANDGAP_V / (sheet_resistance(kit, "res_bcs") * squares)
    simulated = results[-40][0]["driver and conversion"]
    assert simulated == pytest.approx(hand, rel=DRIVER_TOLERANCE)
