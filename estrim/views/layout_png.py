"""A small PNG of a generated layout for the docs (klayout.lay, no window)."""
from __future__ import annotations

from pathlib import Path

from .. import EstrimError


def write_png(gds: Path, png: Path, width: int = 800, height: int = 660) -> Path:
    import klayout.lay as lay
    if not Path(gds).is_file():
        raise EstrimError(f"no layout to draw: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
