"""The pin order, declared once per block (specs/<block>.toml `pins`), and the LVS port-order check
that holds every `.subckt estrim_<block>` header of a CDL to it; the readers of the kit's layout log
and of the .lvsdb's log entries; and the planting code of tests/faults/ refusing to plant nothing.
No kit run here.
"""
import klayout.db as kdb
import pytest

from estrim import EstrimError
from estrim.blocks import spec
from estrim.layout.kit import LAYERS, PIN_TEXT_DT
from estrim.signoff.cdl import declared_pins
from estrim.signoff.lvs import LOG_MATCH, LOG_NO_MATCH, db_log_entries, log_verdict, port_order
from estrim.spice.netlist import subckt_pins
from faults import cdl_header_swap, cdl_width, gds_label_swap

BLOCKS = ("opamp", "trimdac", "fuse", "bandgap", "top")


def _cdl(block: str) -> str:
    import importlib
    return importlib.import_module(f"estrim.blocks.{block}.cdl").cdl_text()


# --- one declaration, followed everywhere --------------------------------------------------------

def test_declared_pins_today():
    assert declared_pins("opamp") == ("inp", "inn", "out", "vdd", "vss", "ibias")
    assert declared_pins("opamp", trim=True) == ("inp", "inn", "out", "vdd", "vss", "ibias", "n1", "n2")
    assert declared_pins("trimdac") == ("vdd", "vss", "ibias", "n1", "n2", "t0", "t1", "t2", "t3", "t4", "t5")
    assert declared_pins("bandgap") == ("vdd", "vss", "vref", "ibias", "tc0", "tc1")
    assert declared_pins("fuse") == (("vdd", "vss", "fsrc") + tuple(f"prog{i}" for i in range(8))
                                     + tuple(f"fuse{i}" for i in range(8)) + ("read_done",))
    assert declared_pins("top") == (("vdd", "vss", "inp", "inn", "out", "fsrc")
                                    + tuple(f"prog{i}" for i in range(8)) + ("read_done",))
    # a block without trim pins: its subsystem variant is its own list
    assert declared_pins("trimdac", trim=True) == declared_pins("trimdac")


def test_simulation_netlists_follow_the_declaration():
    from estrim.blocks.bandgap import netlist as bg
    from estrim.blocks.fuse import netlist as fuse
    from estrim.blocks.opamp import netlist as op
    from estrim.blocks.top import netlist as top
    from estrim.blocks.trimdac import netlist as dac
    assert subckt_pins(op.subckt(), "estrim_opamp") == list(declared_pins("opamp"))
    assert subckt_pins(op.subckt(trim_pins=True), "estrim_opamp_trim") == list(declared_pins("opamp", trim=True))
    assert subckt_pins(dac.subckt(), "estrim_trimdac") == list(declared_pins("trimdac"))
    assert subckt_pins(bg.subckt(), "estrim_bandgap") == list(declared_pins("bandgap"))
    assert subckt_pins(fuse.subckt(), "estrim_fuse8") == list(declared_pins("fuse"))
    assert subckt_pins(top.text(), "estrim_top") == list(declared_pins("top"))


@pytest.mark.parametrize("block", BLOCKS)
def test_each_cdl_has_the_declared_order(block):
    text = _cdl(block)
    r = port_order(text, f"estrim_{block}")
    assert r["problems"] == [], r["problems"]
    want = ["estrim_bandgap", "estrim_fuse", "estrim_opamp", "estrim_trimdac", "estrim_top"] if block == "top" \
        else [f"estrim_{block}"]
    assert r["checked"] == want


@pytest.mark.parametrize("content, why", [
    ("pins = []", "'pins' must be a list of pin names"),
    ('pins = "vdd vss"', "'pins' must be a list of pin names"),
    ('pins = ["vdd", "v ss"]', "'pins' must be a list of pin names"),
    ('pins = ["vdd", "vss", "vdd"]', "pin(s) vdd declared twice"),
    ("", "'pins' must be a list of pin names"),
    ("pins = [", "cannot be read for its pins"),
])
def test_declared_pins_bad_input_is_one_line(monkeypatch, tmp_path, content, why):
    monkeypatch.setattr(spec, "SPECS", tmp_path)
    row = 'key = "x"\nfigure = "x"\nunit = "V"\nsense = "max"\nbrief = "none"\nlimit = 1\nreason = "written for this test"'
    (tmp_path / "probe.toml").write_text(f'block = "probe"\n{content}\n[[row]]\n{row}\n')
    with pytest.raises(EstrimError) as e:
        declared_pins("probe")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("specs/probe.toml") and why in msg, msg


# --- the port-order check: declared passes, swapped / missing / extra fails ----------------------

OPAMP = ".SUBCKT estrim_opamp {}\nMm1 n1 inn tail vss sg13_hv_nmos W=1u L=1u ng=1 m=1\n.ENDS\n"
DECLARED = "inp inn out vdd vss ibias"


def test_declared_order_passes():
    assert port_order(OPAMP.format(DECLARED), "estrim_opamp") == {"checked": ["estrim_opamp"], "problems": []}


def test_continued_and_lower_case_header_passes():
    text = OPAMP.format("inp inn out\n+ vdd vss ibias").replace(".SUBCKT", ".subckt")
    assert port_order(text, "estrim_opamp")["problems"] == []


def test_two_ports_swapped_fails():
    text = cdl_header_swap.swap_header(OPAMP.format(DECLARED), "estrim_opamp", "vdd", "vss")
    assert port_order(text, "estrim_opamp")["problems"] == [
        "subcircuit estrim_opamp pins (order differs): declared inp inn out vdd vss ibias, "
        "found inp inn out vss vdd ibias"]


def test_missing_pin_fails():
    assert port_order(OPAMP.format("inp inn out vdd vss"), "estrim_opamp")["problems"] == [
        "subcircuit estrim_opamp pins (missing ibias): declared inp inn out vdd vss ibias, found inp inn out vdd vss"]


def test_extra_pin_fails():
    assert port_order(OPAMP.format(DECLARED + " n1"), "estrim_opamp")["problems"] == [
        "subcircuit estrim_opamp pins (not declared n1): declared inp inn out vdd vss ibias, "
        "found inp inn out vdd vss ibias n1"]


def test_header_without_pins_fails():
    assert port_order(OPAMP.format(""), "estrim_opamp")["problems"] == [
        "subcircuit estrim_opamp pins (missing inp inn out vdd vss ibias): declared inp inn out vdd vss ibias, found (none)"]


def test_no_header_for_the_top_cell_fails():
    assert port_order(".SUBCKT other a b\n.ENDS\n", "estrim_opamp")["problems"] == [
        "no .subckt estrim_opamp in the CDL (the layout's top cell)"]


def test_subckt_defined_twice_fails():
    text = OPAMP.format(DECLARED) * 2
    assert port_order(text, "estrim_opamp")["problems"] == ["subcircuit estrim_opamp defined more than once in the CDL"]


def test_sub_block_in_the_top_is_its_trimmed_variant():
    """In the top's CDL the op-amp cell lists its trim pins after its own; the bare list fails there,
    and a swap among them fails as well."""
    text = _cdl("top")
    assert port_order(text, "estrim_top")["problems"] == []
    bare = text.replace(".SUBCKT estrim_opamp inp inn out vdd vss ibias n1 n2\n",
                        ".SUBCKT estrim_opamp inp inn out vdd vss ibias\n")
    assert bare != text
    assert port_order(bare, "estrim_top")["problems"] == [
        "subcircuit estrim_opamp pins (missing n1 n2): declared inp inn out vdd vss ibias n1 n2, "
        "found inp inn out vdd vss ibias"]
    for a, b in (("inp", "inn"), ("n1", "n2")):
        swapped = cdl_header_swap.swap_header(text, "estrim_opamp", a, b)
        assert [p.split(":")[0] for p in port_order(swapped, "estrim_top")["problems"]] == [
            "subcircuit estrim_opamp pins (order differs)"]


def test_cell_without_declared_pins_is_one_line():
    with pytest.raises(EstrimError) as e:
        port_order(".SUBCKT estrim_nosuch a b\n.ENDS\n", "estrim_nosuch")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("CDL subcircuit estrim_nosuch has no declared pin list"), msg


def test_cells_not_named_for_a_block_are_not_held():
    """A cell outside the estrim_<block> naming (the small cells of tests/test_gates_layout.py) has no
    declared pins and is not checked."""
    assert port_order(".SUBCKT gates_lvs d g s vss\n.ENDS\n", "gates_lvs") == {"checked": [], "problems": []}


# --- the readers of the kit's outputs -------------------------------------------------------------

@pytest.mark.parametrize("text, verdict, bad", [
    (f"x : INFO : {LOG_MATCH}\n", "match", []),
    (f"x : {LOG_NO_MATCH}\n", "no match", [f"x : {LOG_NO_MATCH}"]),
    ("x : LVS Total Run time 1 seconds\n", "undecided", []),
    (f"x : INFO : {LOG_MATCH}\nx : {LOG_NO_MATCH}\n", "both", [f"x : {LOG_NO_MATCH}"]),
    (f"x : Selected IGNORE_TOP_PORTS_MISMATCH option: false\nx : INFO : {LOG_MATCH}\n", "match", []),
    (f"x : INFO : {LOG_MATCH}\nPort mismatch 'a' vs. 'B'\n", "match", ["Port mismatch 'a' vs. 'B'"]),
    (f"ERROR: something\nx : INFO : {LOG_MATCH}\n", "match", ["ERROR: something"]),
])
def test_log_verdict(tmp_path, text, verdict, bad):
    log = tmp_path / "cell.log"
    log.write_text(text)
    assert log_verdict(log) == (verdict, bad)
    assert log_verdict(tmp_path / "absent.log") == ("missing", [])


def test_db_log_entries_reads_each_and_counts_the_unread():
    text = ("Z(\n X(a A 1\n  L(\n   M(E B('Port mismatch \\'inn\\' vs. \\'INP\\''))\n   M(W B('w'))\n"
            "   M(I B('i'))\n   M(E C(x))\n  )\n )\n)\n")
    found, unread = db_log_entries(text)
    assert found == [("error", "Port mismatch 'inn' vs. 'INP'"), ("warning", "w"), ("info", "i")]
    assert unread == 1


# --- the planting code never plants nothing -------------------------------------------------------

def test_label_swap_refuses_a_missing_label(tmp_path):
    ly = kdb.Layout()
    top = ly.create_cell("estrim_probe")
    top.shapes(ly.layer(LAYERS["Metal3"][0], PIN_TEXT_DT)).insert(kdb.Text("inp", kdb.Trans(0, 0)))
    ly.write(str(tmp_path / "p.gds"))
    with pytest.raises(ValueError, match="no pin label inn"):
        gds_label_swap.plant(tmp_path / "p.gds", tmp_path / "q.gds", "inp", "inn")
    assert not (tmp_path / "q.gds").exists()


def test_header_swap_refuses_a_missing_cell_or_port():
    with pytest.raises(ValueError, match="expected one .subckt estrim_top line, found 0"):
        cdl_header_swap.swap_header(OPAMP.format(DECLARED), "estrim_top", "inp", "inn")
    with pytest.raises(ValueError, match="has no port n9"):
        cdl_header_swap.swap_header(OPAMP.format(DECLARED), "estrim_opamp", "inp", "n9")


def test_size_change_refuses_a_cdl_without_mos():
    with pytest.raises(ValueError, match="no MOS line"):
        cdl_width.scale_first_mos(".SUBCKT x a\nR1 a 0 rppd w=1u l=1u\n.ENDS\n", "W", cdl_width.FACTOR)
    text, what = cdl_width.scale_first_mos(OPAMP.format(DECLARED), "W", cdl_width.FACTOR)
    assert what == "Mm1 W 1u -> 1.0000015u" and "W=1.0000015u L=1u" in text
