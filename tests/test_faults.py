"""The fault machinery itself: an open planted by open_net really removes metal under the label."""
import klayout.db as kdb
import pytest

from estrim import BUILD, EstrimError
from estrim.blocks.opamp import layout
from estrim.signoff import faults


def test_open_net_removes_metal_under_label(tmp_path):
    info = layout.build_layout(out=tmp_path / "a.gds")
    n = faults.open_net(tmp_path / "a.gds", tmp_path / "b.gds", "ibias")
    assert n > 0
    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(tmp_path / "a.gds")); b.read(str(tmp_path / "b.gds"))
    count = lambda ly: sum(ly.top_cell().shapes(li).size() for li in ly.layer_indexes())
    assert count(b) == count(a) - n
    with pytest.raises(EstrimError):
        faults.open_net(tmp_path / "a.gds", tmp_path / "c.gds", "no_such_net")
