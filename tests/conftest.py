import os

os.environ["PDK"] = "ihp-sg13g2"


def signoff_table(block: str, postlayout: bool = False) -> dict:
    """The block's sign-off table as its `make test` stage wrote it (build/<block>/spec.json or
    spec_postlayout.json); run `estrim spec <block> --short` first if it is absent, so a test never
    simulates a short table that CI has already run."""
    import json

    from estrim import BUILD
    from estrim.cli import main
    path = BUILD / block / ("spec_postlayout.json" if postlayout else "spec.json")
    if not path.is_file():
        main(["spec", block, "--short"] + (["--postlayout"] if postlayout else []))
    assert path.is_file(), f"estrim spec {block} --short wrote no {path}"
    table = json.loads(path.read_text())
    assert not table.get("partial"), f"{path} is a partial run"
    return table
