import os

os.environ["PDK"] = "ihp-sg13g2"


def table_is_current(table: dict) -> bool:
    """A sign-off table this tree made: its provenance (spec.check's digest of the tree's sources) is
    the tree's digest now.  A table without one, or with another, is stale."""
    from estrim.provenance import tree_digest
    return isinstance(table, dict) and table.get("provenance") == tree_digest()


def signoff_table(block: str, postlayout: bool = False) -> dict:
    """The block's sign-off table as its `make test` stage wrote it (build/<block>/spec.json or
    spec_postlayout.json), so a test never simulates a short table that CI has already run.  A table
    that is absent, or stale (made by other sources or parameters than this tree's: its provenance
    differs, or it is no JSON), is rebuilt with `estrim spec <block> --short` first; a stale table is
    never read."""
    import json

    from estrim import BUILD
    from estrim.cli import main
    path = BUILD / block / ("spec_postlayout.json" if postlayout else "spec.json")

    def current() -> bool:
        try:
            return table_is_current(json.loads(path.read_text()))
        except ValueError:          # not JSON: no table of this tree's
            return False
    if not path.is_file() or not current():
        main(["spec", block, "--short"] + (["--postlayout"] if postlayout else []))
    assert path.is_file(), f"estrim spec {block} --short wrote no {path}"
    table = json.loads(path.read_text())
    assert table_is_current(table), f"{path} was not made by this tree's sources (provenance differs)"
    assert not table.get("partial"), f"{path} is a partial run"
    return table
