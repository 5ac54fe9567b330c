"""The fault machinery itself: an open planted by tests/faults/gds_open_net.py really removes metal under
the label, and a label it cannot find is one error line with nothing written."""
import klayout.db as kdb
import pytest

from estrim import EstrimError
from estrim.blocks.opamp import layout
from estrim.signoff import faults


def test_open_net_removes_metal_under_label(tmp_path):
    layout.build_layout(out=tmp_path / "a.gds")
    n = faults.plant("gds_open_net", tmp_path / "a.gds", tmp_path / "b.gds", "ibias")
    assert n > 0
    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(tmp_path / "a.gds")); b.read(str(tmp_path / "b.gds"))
    count = lambda ly: sum(ly.top_cell().shapes(li).size() for li in ly.layer_indexes())
    assert count(b) == count(a) - n
    with pytest.raises(EstrimError, match="cannot plant gds_open_net"):
        faults.plant("gds_open_net", tmp_path / "a.gds", tmp_path / "c.gds", "no_such_net")
    assert not (tmp_path / "c.gds").exists()
