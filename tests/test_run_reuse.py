"""Opt-in reuse of a finished run: only the identical deck is reused, and only when asked."""
from estrim.spice import run as run_mod
from estrim.spice.run import Job

DECK = """* reuse probe
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "@@ va $&v(a)"
.endc
.end
"""


def test_identical_deck_is_reused_only_when_asked(tmp_path, monkeypatch):
    d = tmp_path / "probe"
    first = run_mod.run(Job("probe", DECK, d))
    assert first.results["va"] == [1.0] and first.seconds > 0
    monkeypatch.delenv(run_mod.REUSE_ENV, raising=False)
    assert run_mod.run(Job("probe", DECK, d)).seconds > 0          # off by default: run again
    monkeypatch.setenv(run_mod.REUSE_ENV, "1")
    again = run_mod.run(Job("probe", DECK, d))
    assert again.reused and again.seconds == 0.0 and again.results == first.results  # reused
    changed = run_mod.run(Job("probe", DECK.replace("dc 1", "dc 2"), d))
    assert changed.seconds > 0 and changed.results["va"] == [2.0]   # another deck: run
