"""The subsystem netlist and its power-up bench: nothing ideal, the kit's mismatch reproducible per
sample, and the planted fault (a programmer with the sign convention inverted) fails the trimmed row."""
import pytest

from estrim import EstrimError, pdk
from estrim.blocks.opamp import bench as obench
from estrim.blocks.top import bench, check, netlist
from estrim.spice.run import run


def test_top_is_own_cells_only_and_pins():
    text = netlist.text()
    assert netlist.ideal_elements(text) == []
    head = text.split(".subckt estrim_top ")[1].splitlines()[0].split()
    assert head == list(netlist.PINS)
    planted = text.replace("xop inp inn out", "eop out vss inp inn 1e5\nxop inp inn out", 1)
    assert netlist.ideal_elements(planted) == ["eop out vss inp inn 1e5"]


def test_bench_links_are_the_fuse_bands():
    text = netlist.text(bench_links=True)
    assert all(f"{{rl{i}}}" in text for i in range(8))
    intact, blown = bench.bands()
    assert blown > 10 * intact
    assert bench.links_for([1, 0, 0, 0, 0, 1]) == [blown, intact, intact, intact, intact, blown, intact, intact]


def test_same_seed_same_part():
    """setseed before reset redraws the kit's _mismatch values identically: the untrimmed and the
    trimmed power-up of a sample see the same part."""
    c = pdk.parse_corner("tt_27C_3v3")
    j = obench.job("offset_mc", c, None, tag="top_seed", kit_mc=True, mismatch=True, seed=1, n_runs=1, samples=[])
    blk = 'setseed {s}\nreset\nop\nlet off = v(out) - v(cm)\necho "@@ {k} $&off"\n'
    j.deck = j.deck.split(".control")[0] + ".control\n" + blk.format(s=7, k="a") + blk.format(s=8, k="b") + \
        blk.format(s=7, k="c") + ".endc\n.end\n"
    run(j)
    a, b, c_ = j.results["a"][0], j.results["b"][0], j.results["c"][0]
    assert a == c_ and a != b


def test_bad_sample_count_is_one_clear_error():
    with pytest.raises(EstrimError):
        check.measure([pdk.parse_corner("tt_27C_3v3")], 1)


def test_swapped_sign_fails_trimmed_offset():
    """Unplanted: trimmed offset within 0.5 mV and every read right; planted (sign inverted, the diff
    tests/faults/src_trim_sign_swapped.patch in a copy of the source tree): the trim doubles the offset
    and the row fails."""
    from estrim.signoff import faults
    corners = [pdk.parse_corner("tt_27C_3v3")]
    ok, rows, ex = check.run(corners, 4, tag="t_clean", out_name="spec_test_clean.json", quiet=True)
    r = {x["key"]: x for x in rows}
    assert r["offset_trimmed"]["ok"] and r["readback"]["value"] == 0, r
    code = ("from estrim import pdk\nfrom estrim.blocks.top import check\n"
            "ok, rows, _ = check.run([pdk.parse_corner('tt_27C_3v3')], 4, tag='t_swap',\n"
            "                        out_name='spec_test_swapped.json', quiet=True)\n"
            "result = [ok, {x['key']: x for x in rows}['offset_trimmed']]\n")
    ok2, row2 = faults.run_patched("src_trim_sign_swapped", code, name="test_top_sign")
    assert not ok2 and not row2["ok"]


def test_power_up_not_settling_is_capped_and_unsettled(monkeypatch):
    """A power-up that does not reach the end of its window inside the point cap (here a cap far
    below what a settled one needs) is stopped there, not retried, reported, and counted unsettled:
    it can never give an offset."""
    monkeypatch.setattr(bench, "MAX_POINTS", 60)
    c = pdk.parse_corner("tt_27C_3v3")
    runs = [bench.Run("capped", check.MC_SEED, bench.links_for(check.INTACT))]
    j = run(bench.job(c, runs, "capped", "t_cap"))
    (r,) = bench.results(j, 1, c.vdd)
    assert r["attempt"] == 0 and r["npts"] == 60 and r["tend"] < bench.T_STOP, r
    assert check._unsettled(r)
    (line,) = check._retries(c.name, runs, [r])
    assert line.startswith(f"{c.name}: capped, attempt 0") and "point cap" in line


def test_fuse6_fuse7_drive_the_bandgap_tc_code():
    from estrim.blocks.top import layout
    _, inst = layout.connections()
    bg = next(conn for block, conn in inst.values() if block == "bandgap")
    fu = next(conn for block, conn in inst.values() if block == "fuse")
    assert (bg["tc0"], bg["tc1"]) == (fu["fuse6"], fu["fuse7"])
    # links 6, 7 carry the TC code the bandgap's trim picks: tc0 = bit 0 of the code
    intact, blown = bench.bands()
    assert bench.links_for([0] * 6)[6:] == [intact, intact]
    assert bench.links_for([0] * 6, 1)[6:] == [blown, intact]
    assert bench.links_for([0] * 6, 2)[6:] == [intact, blown]
    with pytest.raises(ValueError):
        bench.links_for([0] * 6, 4)


def test_postlayout_trim_transfer_is_the_extracted_opamps(monkeypatch):
    """The trim algorithm's transfer comes from the netlist the part is simulated with: with the
    extracted op-amp in the bench, the DAC sweep at the trim condition holds that op-amp, not the
    schematic one (whose 3-5 % smaller step left every extracted part's trim short)."""
    marker = "* extracted op-amp (test marker)\n.subckt estrim_opamp_trim inp inn out vdd vss ibias n1 n2\n.ends"
    monkeypatch.setattr(netlist, "opamp_extracted", lambda info: marker)
    tc = check.trim_corner(pdk.parse_corner("ff_m40C_3v6"))
    sch = check._transfer_job(tc, "t_xfer").deck
    pex = check._transfer_job(tc, "t_xfer", {"ports": []}).deck
    assert marker not in sch and sch.count(".subckt estrim_opamp_trim") == 1
    assert marker in pex and pex.count(".subckt estrim_opamp_trim") == 1
