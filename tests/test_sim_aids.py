"""No simulator aid moves a figure.  The op-amp, trim DAC, fuse and bandgap benches carry none (every deck
their short tables ran is scanned).  The top's power-up bench keeps two (`rshunt=1e12`, `cshunt=3e-14`:
without them it stalls during the supply ramp at ff_m40C_3v6); each figure it reports is held here with and
without them, on the same corner and ramp, within a tolerance stated per figure."""
import math

import pytest

from estrim import BUILD, pdk
from estrim.blocks.fuse import bench as fbench, netlist as fnetlist
from estrim.blocks.top import bench as tbench, check as tcheck
from estrim.spice.run import run_many

from deckscan import aids, unreset

# figure: (relative, absolute) tolerance; a figure is held when |a - b| <= max(rel * |a|, abs)
TOP_TOL = {
    # offset after the power-up: 5 uV, 1 % of the trimmed offset limit (0.5 mV)
    "off": (0.0, 5e-6),
    # steady supply current: 0.5 % (the total-current limit is 450 uA; the aid is pA a node)
    "idd": (5e-3, 0.0),
    # the bandgap's output: 0.5 mV (0.05 % of 1 V)
    "vref": (0.0, 0.5e-3),
    # the datasheet's informational read-done time: the 30 fF a node (about a short route's wiring)
    # moves the read edge by 2.8 % at ss_125C_2v7 (measured); held at 5 %, as the datasheet states (a
    # factor of 2, a swapped edge or a missing read still fail).  The read-window currents, which the
    # aids move more (up to 8.7 % on the average, 25 % on the peak, measured), are held with and
    # without them in tests/test_supply_current.py (10 % and 30 %).
    "tdone": (5e-2, 0.0),
}


def moved(a: dict, b: dict, tol: dict) -> list[str]:
    """Figures of run a and run b that differ by more than their tolerance (or are missing in one)."""
    out = []
    for k, (rel, ab) in tol.items():
        x, y = a.get(k, math.nan), b.get(k, math.nan)
        if x != x or y != y or abs(x - y) > max(rel * abs(x), ab):
            out.append(f"{k}: {x:.6g} against {y:.6g}")
    return out


def test_moved_holds_and_fails():
    assert moved({"t": 1.0}, {"t": 1.004}, {"t": (5e-3, 0)}) == []
    assert moved({"t": 1.0}, {"t": 1.006}, {"t": (5e-3, 0)}) == ["t: 1 against 1.006"]
    assert moved({"t": 1.0}, {"t": math.nan}, {"t": (5e-3, 0)})          # missing is moved, never held


# Blocks whose benches carry no simulator aid: every deck their short tables ran (the `make test` stages
# before the tests) is scanned.  The top's power-up keeps its stated aids, held above.
NO_AID_BLOCKS = ("opamp", "trimdac", "fuse", "bandgap")


def ran(block: str) -> list:
    """Every deck a run of this block left under build/<block>/runs, but those of a test's planted
    fault (a folder named *planted*: the fault is the point of them)."""
    return sorted(d for d in (BUILD / block / "runs").rglob("deck.cir")
                  if not any("planted" in part for part in d.relative_to(BUILD).parts))


@pytest.mark.parametrize("block", NO_AID_BLOCKS)
def test_no_simulator_aid_in_the_decks_run(block):
    decks = ran(block)
    assert decks, f"no {block} deck has run: run 'estrim spec {block} --short' first"
    found = {str(d.relative_to(BUILD)): aids(d.read_text()) for d in decks}
    assert {k: v for k, v in found.items() if v} == {}


def test_unreset_finds_a_planted_reuse():
    ok = ".control\nop\nreset\nac dec 10 1 1k\nwhile k < 3\n  reset\n  op\n  let k = k + 1\nend\n.endc\n"
    assert unreset(ok) == []
    assert unreset(ok.replace("reset\nac", "ac")) == ["ac dec 10 1 1k"]             # a second analysis, no reset
    assert unreset(ok.replace("  reset\n  op", "  op")) == ["op"]                   # a loop without its reset
    assert unreset(".control\ntran 1n 1u\n.endc\n") == []                          # one analysis: nothing to reset


@pytest.mark.parametrize("block", NO_AID_BLOCKS + ("top",))
def test_every_analysis_of_a_session_starts_from_a_reset_circuit(block):
    """Every deck the short tables ran resets the circuit before each analysis that follows another."""
    decks = ran(block)
    assert decks, f"no {block} deck has run: run 'estrim spec {block} --short' first"
    found = {str(d.relative_to(BUILD)): unreset(d.read_text()) for d in decks}
    assert {k: v for k, v in found.items() if v} == {}


def test_aid_scan_finds_a_planted_aid():
    fc = fbench.parse("tt_27C_3v3_restyp_fast")
    deck = fbench.pattern_deck(fc, 0x55, fnetlist.params())
    assert aids(deck) == []
    assert aids(deck.replace("\ntran ", "\noption rshunt=1e12\ntran ", 1)) == ["option rshunt=1e12"]
    assert aids("* x\n.options gmin=1e-10 reltol=1e-4\n") == [".options gmin=1e-10"]
    assert aids("* x\n.options reltol=1e-4\n") == []


# Without the aids the power-up stalls during the ramp at ff_m40C_3v6 on every ramp of RETRIES and at
# tt_27C_3v3 on the 5 and 4 us ramps (measured); the comparison runs where both run through on the same
# ramp: ss_125C_2v7 on the bench's ramp and tt_27C_3v3 on the 6 us one.
TOP_CASES = (("ss_125C_2v7", tbench.T_RAMP), ("tt_27C_3v3", 6e-6))


# The read window's figures with and without the top bench's simulator aids (rshunt, cshunt), on the
# corners and ramps the other figures are compared on (tests/test_sim_aids.py): measured 4.6 % (ss_125C_2v7)
# and 8.7 % (tt_27C_3v3, 6 us ramp) apart on the average, 3.7 % and 25 % on the peak (a spike a few ns
# wide), 1.1 % and 0.9 % on the POR release.  Held at 10 %, 30 % and 2 %: a factor of 2 still fails.
READ_TOL = {"rdavg": (0.10, 0.0), "rdpk": (0.30, 0.0), "tpor": (0.02, 0.0)}


def test_top_rshunt_and_cshunt_move_no_figure(monkeypatch):
    links = tbench.links_for([1, 0, 1, 0, 0, 1])
    jobs = []
    for cname, ramp in TOP_CASES:
        c = pdk.parse_corner(cname)
        monkeypatch.setattr(tbench, "T_RAMP", ramp)
        monkeypatch.setattr(tbench, "RETRIES", [ramp])        # one attempt: both on this very ramp
        jobs += [(c, tbench.job(c, [tbench.Run("nominal", 0, links)], name, tag="aids", mismatch=False, aids=aids))
                 for name, aids in (("with_aids", True), ("without_aids", False))]
    run_many([j for _, j in jobs], label="top aids", quiet=True)
    res = [(c, tbench.results(j, 1, c.vdd)[0]) for c, j in jobs]
    for (c, a), (_, b) in zip(res[::2], res[1::2]):
        assert a["bits"] == b["bits"] == [1, 0, 1, 0, 0, 1, 0, 0], c.name
        assert a["tend"] >= 0.999 * tbench.T_STOP and b["tend"] >= 0.999 * tbench.T_STOP, c.name   # both ran through
        assert moved(a, b, TOP_TOL) == [], c.name
        assert all(map(math.isfinite, tcheck.read_window_uA(a) + tcheck.read_window_uA(b))), (c.name, a, b)
        assert moved(a, b, READ_TOL) == [], c.name
        print(f"{c.name}: read window average {a['rdavg'] * 1e6:.1f} against {b['rdavg'] * 1e6:.1f} uA, peak "
              f"{a['rdpk'] * 1e6:.1f} against {b['rdpk'] * 1e6:.1f} uA, with and without the aids")
    # planted: an offset moved by 6 uV, a read 6 % later, are caught
    a = res[0][1]
    assert moved(a, dict(a, off=a["off"] + 6e-6), TOP_TOL) == [f"off: {a['off']:.6g} against {a['off'] + 6e-6:.6g}"]
    assert [m.split(":")[0] for m in moved(a, dict(a, tdone=a["tdone"] * 1.06), TOP_TOL)] == ["tdone"]
    for k, (rel, _) in READ_TOL.items():                       # planted: just past each tolerance, and doubled
        assert [m.split(":")[0] for m in moved(a, dict(a, **{k: a[k] * (1 + 1.01 * rel)}), READ_TOL)] == [k]
        assert [m.split(":")[0] for m in moved(a, dict(a, **{k: a[k] * 2}), READ_TOL)] == [k]
