import pytest

from pacsink import ngspice

DECK = """* runner test
V1 a 0 1.5
R1 a 0 1k
.control
op
let current = -i(v1)
print current
{extra}
.endc
.end
"""


def test_figures_are_read(kit, tmp_path):
    result = ngspice.run(DECK.format(extra=""), tmp_path / "ok", kit, ("current",))
    assert result["current"] == pytest.approx(1.5e-3)
    assert "num_threads=1" in (tmp_path / "ok" / ".spiceinit").read_text()


def test_missing_figure_fails(kit, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="figure voltage missing"):
        ngspice.run(DECK.format(extra=""), tmp_path / "missing", kit, ("current", "voltage"))


def test_non_numeric_figure_fails(kit, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="is not a number"):
        ngspice.run(DECK.format(extra='echo "voltage = high"'), tmp_path / "text", kit, ("voltage",))


def test_error_line_fails_even_with_exit_zero(kit, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="reported"):
        ngspice.run(DECK.format(extra="let broken = 1/0"), tmp_path / "error", kit, ("current",))


def test_deck_error_fails(kit, tmp_path):
    deck = DECK.format(extra="").replace("R1 a 0 1k", "X1 a 0 no_such_cell")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt|exited"):
        ngspice.run(deck, tmp_path / "subckt", kit, ("current",))


def test_missing_binary_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(DECK.format(extra=""), tmp_path / "nobinary", kit, ("current",))


def test_parse_keeps_text_values():
    assert ngspice.parse("a = 1.0e-3\nb = failed\nnot a figure\n") == {"a": 1e-3, "b": "failed"}
