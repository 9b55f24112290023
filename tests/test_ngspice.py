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


def test_gmin_handover_is_no_error():
    text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    assert ngspice.errors(text) == []
    assert ngspice.errors(text + "Warning: True gmin stepping failed\n") == []


def test_failed_operating_point_is_an_error():
    assert ngspice.errors("Warning: source stepping failed\n")
    assert ngspice.errors("doAnalyses: iteration limit reached\nop simulation(s) aborted\n")


def test_source_stepping_hands_over_only_to_a_settled_transient_op():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    deck = f"* deck\n.control\n{ngspice.SETTLED_TRANSIENT_OP}\nop\n.endc\n"
    assert ngspice.errors(text, deck) == []
    # the default pseudo-transient of 10 us, or a shorter one, is no settled point
    assert ngspice.errors(text, "* deck\n.control\nop\n.endc\n")
    assert ngspice.errors(text, deck.replace(" 2m ", " 10u "))
    # a transient op that fails is an error whatever the deck says
    assert ngspice.errors("Warning: source stepping failed\nError: Transient op failed, timestep too small\n", deck)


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


# CACHE AND POST STEP
def test_cache_reuses_the_same_deck(kit, tmp_path):
    cache = ngspice.Cache(tmp_path / "cache")
    first = ngspice.run_many([ngspice.Job("a", DECK.format(extra=""), ("current",))], tmp_path / "runs", kit, 1, cache)
    second = ngspice.run_many([ngspice.Job("b", DECK.format(extra=""), ("current",))], tmp_path / "runs", kit, 1, cache)
    assert not first[0].cached and second[0].cached
    assert second[0].result == first[0].result
    assert not (tmp_path / "runs" / "b").exists()


def test_cache_misses_a_changed_deck(kit, tmp_path):
    cache = ngspice.Cache(tmp_path / "cache")
    ngspice.run_many([ngspice.Job("a", DECK.format(extra=""), ("current",))], tmp_path / "runs", kit, 1, cache)
    changed = DECK.format(extra="").replace("1.5", "1.6")
    done = ngspice.run_many([ngspice.Job("a", changed, ("current",))], tmp_path / "runs", kit, 1, cache)
    assert not done[0].cached
    assert done[0].result["current"] == pytest.approx(1.6e-3)


def test_garbled_cache_entry_runs_again(kit, tmp_path):
    cache = ngspice.Cache(tmp_path / "cache")
    job = ngspice.Job("a", DECK.format(extra=""), ("current",))
    (tmp_path / "cache" / f"{cache.key(job, kit)}.json").write_text("{not json")
    done = ngspice.run_many([job], tmp_path / "runs", kit, 1, cache)
    assert not done[0].cached and done[0].result["current"] == pytest.approx(1.5e-3)


def test_post_figures_are_kept_and_cached(kit, tmp_path):
    cache = ngspice.Cache(tmp_path / "cache")

    def double(folder, figures):
        return {"twice": 2 * figures["current"]}

    jobs = [ngspice.Job("a", DECK.format(extra=""), ("current",), double, "double")]
    ngspice.run_many(jobs, tmp_path / "runs", kit, 1, cache)
    again = ngspice.run_many([ngspice.Job("b", DECK.format(extra=""), ("current",), double, "double")],
                             tmp_path / "runs", kit, 1, cache)
    assert again[0].cached and again[0].result["twice"] == pytest.approx(3e-3)


def test_post_figure_that_is_no_number_fails(kit, tmp_path):
    job = ngspice.Job("a", DECK.format(extra=""), ("current",), lambda folder, figures: {"bad": float("nan")}, "nan")
    with pytest.raises(ngspice.SimulationError, match="post figure bad"):
        ngspice.run_many([job], tmp_path / "runs", kit, 1)


def test_shared_folder_names_fail(kit, tmp_path):
    jobs = [ngspice.Job("a", DECK.format(extra=""), ("current",)) for _ in range(2)]
    with pytest.raises(ngspice.SimulationError, match="share a run folder"):
        ngspice.run_many(jobs, tmp_path / "runs", kit, 1)


def test_progress_counts_every_job(kit, tmp_path):
    seen = []
    jobs = [ngspice.Job(f"j{k}", DECK.format(extra=""), ("current",)) for k in range(3)]
    ngspice.run_many(jobs, tmp_path / "runs", kit, 2, progress=lambda *args: seen.append(args))
    assert sorted(done for done, _, _ in seen) == [1, 2, 3]
    assert all(total == 3 for _, total, _ in seen)
