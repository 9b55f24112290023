from pathlib import Path

import pytest

from pacsink import kit as kits

TESTS = Path(__file__).resolve().parent
FIXTURES = TESTS / "fixtures"
CASES = TESTS / "cases"


def test_fixture_copy_reads_as_the_kit_file(kit):
    copy = kits.read_mismatch(FIXTURES / "sg13g2_moshv_mismatch.lib", kit.mismatch_model_library("hv"))
    assert copy == kits.hv_nmos_mismatch(kit)
    assert copy.avt_mv_um == pytest.approx(7.0)
    assert copy.abeta_pct_um == pytest.approx(0.5)


def test_kit_applies_one_sigma_per_sqrt_area(kit):
    assert kits.applied_sigmas(kit.mismatch_model_library("hv")) == {"delvto": 1.0, "factuo": 1.0, "dw": 1.0, "dl": 1.0}


def test_three_sigma_form_is_divided_down():
    mismatch = kits.read_mismatch(FIXTURES / "sg13g2_moshv_mismatch.lib", CASES / "moshv_mod_mismatch_three_sigma.lib")
    assert mismatch.avt_mv_um == pytest.approx(7.0 / 3)
    assert mismatch.abeta_pct_um == pytest.approx(0.5 / 3)
    assert mismatch.dw_nm == pytest.approx(1.0)


def test_unexpected_agauss_form_fails():
    with pytest.raises(kits.KitError, match="unexpected form"):
        kits.read_mismatch(FIXTURES / "sg13g2_moshv_mismatch.lib", CASES / "moshv_mod_mismatch_odd_form.lib")


def test_missing_mismatch_file_fails(kit, tmp_path):
    with pytest.raises(kits.KitError, match="no such mismatch library"):
        kits.read_mismatch(tmp_path / "sg13g2_moshv_mismatch.lib", kit.mismatch_model_library("hv"))


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(kits.KitError, match="no such model library"):
        kits.read_mismatch(FIXTURES / "sg13g2_moshv_mismatch.lib", tmp_path / "absent.lib")


def test_garbled_value_fails(kit):
    with pytest.raises(kits.KitError, match="sg13g2_hv_nmos_delvto_mm = '0.0o7' is not a number"):
        kits.read_mismatch(CASES / "moshv_mismatch_garbled.lib", kit.mismatch_model_library("hv"))


def test_missing_parameter_fails(kit):
    with pytest.raises(kits.KitError, match="no parameter sg13g2_hv_nmos_factuo_mm"):
        kits.read_mismatch(CASES / "moshv_mismatch_no_factuo.lib", kit.mismatch_model_library("hv"))


def test_nokit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.open_kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        kits.open_kit()


def test_corner_lines(kit):
    assert kit.corner_lines("ss") == [".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss"]
    with pytest.raises(kits.KitError, match="mos_xx"):
        kit.corner_lines("xx")
