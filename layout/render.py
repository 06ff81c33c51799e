"""A PNG of a layout, for the datasheet folder (views/): the GDS drawn by KLayout with the kit's layer colours.

    python -m layout.render build/layout/rfdac/rfdac.gds --top rfdac --out views/rfdac_layout.png
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from slate.paths import pdk_root


def render(gds: Path, top: str, out: Path, width: int = 1600) -> Path:
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), True)
    lyp = pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    cv = view.cellview(idx)
    cv.cell = cv.layout().cell(top)
    view.max_hier()
    view.zoom_fit()
    b = cv.layout().cell(top).dbbox()
    height = max(200, int(width * b.height() / max(b.width(), 1e-9)))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="layout.render", description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--width", type=int, default=1600)
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: {a.gds} not found (build the layout first)", file=sys.stderr)
        return 2
    print(f"wrote {render(a.gds, a.top, a.out, a.width)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
