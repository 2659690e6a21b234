"""A PNG of a drawn cell from its GDS, with the kit's KLayout layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

from measure.errors import MeasureError

LAYER_PROPS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(gds, png, width=1600):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise MeasureError(f"{gds}: no such file")
    if not LAYER_PROPS.is_file():
        raise MeasureError(f"{LAYER_PROPS}: no such file")
    view = lay.LayoutView()
    layout = view.cellview(view.load_layout(str(gds), True)).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise MeasureError(f"{gds}: the top cell is empty")
    height = max(200, int(width * box.height() / box.width() * 1.2))
    view.load_layer_props(str(LAYER_PROPS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise MeasureError(f"{png} was not written")


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and not argv[3].isdigit()):
        print("usage: python3 -m measure.plot_layout CELL.gds OUT.png [WIDTH_PIXELS]", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2], *(int(a) for a in argv[3:]))
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
