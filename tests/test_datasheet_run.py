"""The datasheet states how big the run behind each block's table was."""
from estrim.views.datasheet import _run_line


def test_short_and_full_runs_read_differently():
    short = _run_line({"n_corners": 3, "mc_runs": 20, "mc_seed": 7, "wall_s": 61.2})
    full = _run_line({"n_corners": 45, "mc_runs": 200, "mc_seed": 7, "wall_s": 900})
    assert short == "Run: 3 corners, Monte Carlo 20 runs (seed 7), wall time 61 s."
    assert short != full and "45 corners" in full


def test_reused_decks_are_stated():
    line = _run_line({"n_corners": 3, "n_current_corners": 45, "wall_s": 121, "decks": 100, "decks_reused": 55})
    assert "supply current at 45 corners" in line and "55 of 100 decks reused" in line
    assert "reused" not in _run_line({"n_corners": 3, "wall_s": 9, "decks": 100, "decks_reused": 0})


def test_fuse_cases_are_corner_and_ramp():
    assert _run_line({"per_corner": {"tt_fast": {}, "tt_slow": {}}}) == "Run: 2 corner and ramp cases."


def test_nothing_known_prints_nothing():
    assert _run_line({}) == ""




def test_rows_without_an_info_flag_render():
    # spec.check writes "info" only on informational rows; the template's row line must still render
    # for the others (it stopped with "no attribute 'info'" on every block before)
    import jinja2
    from estrim.views import datasheet
    base = {"figure": "f", "brief_limit": "none", "limit": 1, "unit": "V", "corner": "tt", "value": 1.0}
    blk = {"rows": [dict(base, key="a", ok=True), dict(base, key="b", ok=False, info=True)]}
    datasheet._normalise([blk])
    assert [r["info"] for r in blk["rows"]] == [False, True] and blk["rows"][0]["post"] is None
    line = next(l for l in (datasheet.HERE / "datasheet.md.j2").read_text().splitlines() if "'info: ' if r.info" in l)
    tpl = jinja2.Environment(undefined=jinja2.StrictUndefined).from_string("{% for r in rows %}" + line + "\n{% endfor %}")
    text = tpl.render(rows=blk["rows"], fmt=str)
    assert "| PASS |" in text and "| info: FAIL |" in text
    with __import__("pytest").raises(jinja2.UndefinedError):
        tpl.render(rows=[dict(base, key="c", ok=True)], fmt=str)      # un-normalised: the old failure


def test_open_figures_are_stated_in_the_datasheet():
    """The datasheet names every figure not yet met (specs/open.toml), and says none only when empty."""
    import jinja2
    from estrim.blocks import spec
    from estrim.views import datasheet
    text = (datasheet.HERE / "datasheet.md.j2").read_text()
    sec = text[text.index("## Figures not yet met"):text.index("## estrim_opamp")]
    tpl = jinja2.Environment(undefined=jinja2.StrictUndefined).from_string(sec)
    rows = spec.open_rows()
    out = tpl.render(open_rows=rows)
    assert f"({len(rows)}, `specs/open.toml`)" in out and "Not a release" in out
    for o in rows:
        assert f"| {o['block']} | {o['key']} | {o['value']} |" in out
    assert "None: every figure" in tpl.render(open_rows=[])
